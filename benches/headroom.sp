diaring stage headroom in the running ring, BAND 7 at VTUNE 1.1 V
.include diaring_fixture.spice
.param band0=1 band1=1 band2=1 vtune=1.1

* replica fingers on the running bias lines, for the saturation voltage of each starving device
Vreplica_n replica_n 0 {vdd/2}
Vreplica_p replica_p 0 {vdd/2}
XMREPN replica_n xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 W=1.75 L=0.7 ad=0.2538 as=0.2538 pd=2.04 ps=2.04
XMREPP replica_p xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=7.15 L=0.5 ad=1.037 as=1.037 pd=7.44 ps=7.44

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(ck0) v(xdut.p2) v(xdut.xcore.xstage2_rail) v(xdut.xcore.xstage2_sinkp) @m.xmrepn.msky130_fd_pr__nfet_01v8[vdsat] @m.xmrepp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 25p 120n
wrdata headroom.txt v(vdd) v(en) v(ck0) v(xdut.p2) v(xdut.xcore.xstage2_rail) v(xdut.xcore.xstage2_sinkp) @m.xmrepn.msky130_fd_pr__nfet_01v8[vdsat] @m.xmrepp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.endc
