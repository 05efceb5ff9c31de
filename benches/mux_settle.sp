diaring tune_mux settling into the vtoi input
.include circuits/tune_mux.spice
.include circuits/vtoi.spice
.param vdd=1.8
.option reltol=1e-4

* supplies
Vdd vdd 0 {vdd}

* loop filter on VTUNE, tester on VTEST
Vtune tune_drive 0 0.7
Rfilter tune_drive vtune 10k
Cfilter vtune 0 10p
Vtest test_drive 0 1.1
Rtest test_drive vtest 50

* select steps to VTEST at 20 ns and back at 1020 ns
Vtest_en test_en_drive 0 pulse(0 {vdd} 20n 100p 100p 1u 4u)
Rtest_en test_en_drive test_en 50

xdut vtune vtest test_en en vctrl vdd 0 tune_mux
Cwire_vctrl vctrl 0 5f

* vtoi with its stage load
Ibias 0 ibias 20u
Rbias ibias 0 1meg
Ven en_drive 0 {vdd}
Ren en_drive en 50
xvtoi vctrl ibias en vbp vbn vdd 0 vtoi
Vsinkd sinkd 0 0.5
Vsourced sourced 0 {vdd-0.3}
XMN0 sinkd vbn 0 0 sky130_fd_pr__nfet_01v8 W=42 L=0.7 nf=24 ad=6.09 as=6.09 pd=48.96 ps=48.96
XMP0 sourced vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=171.6 L=0.5 nf=24 ad=24.88 as=24.88 pd=178.56 ps=178.56

* on resistance fixtures, one per path
Vron ron_in 0 0.9
Vron_high ron_high 0 {vdd}
xron_tune ron_in ron_in 0 vdd ron_tune vdd 0 tune_mux
xron_test ron_in ron_in ron_high vdd ron_test vdd 0 tune_mux
Iron_tune ron_tune 0 1u
Iron_test ron_test 0 1u

.control
* settling
tran 20p 2200n 0 200p
meas tran edge_up when v(test_en)=0.5*v(vdd) rise=1
meas tran edge_down when v(test_en)=0.5*v(vdd) fall=1
meas tran final_high find v(vctrl) at=1000n
meas tran final_low find v(vctrl) at=2200n
let error_high = abs(v(vctrl) - final_high)
let error_low = abs(v(vctrl) - final_low)
meas tran settled_high when error_high=1m fall=last from=20n to=1000n
meas tran settled_low when error_low=1m fall=last from=1020n to=2200n
let settle_up_ns = (settled_high - edge_up)*1e9
let settle_down_ns = (settled_low - edge_down)*1e9
let settle_ns = max(settle_up_ns, settle_down_ns)
print settle_up_ns settle_down_ns settle_ns

* on resistance
dc vron 0.7 1.1 0.005
let ron_tune = (v(ron_in) - v(ron_tune))/1u
let ron_test = (v(ron_in) - v(ron_test))/1u
meas dc ron_tune_max max ron_tune
meas dc ron_test_max max ron_test
let ron_max_kohm = max(ron_tune_max, ron_test_max)/1000
print ron_max_kohm
.endc
.end
