diaring test mode count against the CK0 frequency in the same run
.include diaring_fixture.spice
.param band0=0 band1=0 band2=1 vtune=0.9 vtest=0.9 test=1 ttest=40n
.save v(vdd) v(en) v(test_en) v(ck0) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) v(done)

* reference clock, 25 MHz, through 50 ohm with 100 ps edges
* REFCLK edges sit 0.25 ns off the whole nanosecond. On the grid, ngspice rejected a step just after the logic
* raised DONE at 1010 ns, which the Icarus shim can not take back (time reversal).
Vrefclk refclk_source 0 pulse(0 {supply} 10.25n 100p 100p {20n-100p} 40n)
Rrefclk refclk_source refclk 50

* test logic in Icarus; every bridge has its delay given
* The input bridge delays are 50 ps. With 10 ps, ngspice rejected steps just after CKT edges that the shim had
* already passed to the logic (time reversal at 678.7 ns on the resized stage).
aadc [ckt refclk test_en] [logic_ckt logic_refclk logic_test_en] logic_in
.model logic_in adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=50p fall_delay=50p
alogic [logic_ckt logic_refclk logic_test_en]
+ [logic_count7 logic_count6 logic_count5 logic_count4 logic_count3 logic_count2 logic_count1 logic_count0 logic_done] logic
.model logic d_cosim simulation="ivlng" sim_args=["diaring_test.vvp"] delay=10p
adac [logic_count7 logic_count6 logic_count5 logic_count4 logic_count3 logic_count2 logic_count1 logic_count0 logic_done]
+ [count7 count6 count5 count4 count3 count2 count1 count0 done] logic_out
.model logic_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=100p t_fall=100p
Rcount7 count7 0 1meg
Rcount6 count6 0 1meg
Rcount5 count5 0 1meg
Rcount4 count4 0 1meg
Rcount3 count3 0 1meg
Rcount2 count2 0 1meg
Rcount1 count1 0 1meg
Rcount0 count0 0 1meg
Rdone done 0 1meg

.control
set wr_singlescale
set wr_vecnames
* the logic is compiled here, so that every run simulates the current rtl
shell rm -f diaring_test.vvp
shell iverilog -g2012 -o diaring_test.vvp $ROOT/rtl/diaring_test.sv
* TEST_EN rises at 40 ns; release, 4 settle, 16 window and 3 done cycles end near 1000 ns
tran 25p 1040n
wrdata testmode.txt v(vdd) v(en) v(test_en) v(ck0) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) v(done)
.endc
