diaring vtoi dc sweep of VCTRL with the stage mirror load
.include circuits/vtoi.spice
.param vdd=1.8

* supplies and inputs
Vdd vdd 0 {vdd}
Vsupply vdd vdd_vtoi 0
Vctrl ctrl 0 0.9
Rctrl ctrl vctrl 10k
Ibias 0 ibias 20u
Rbias ibias 0 1meg
Ven en_drive 0 {vdd}
Ren en_drive en 50

xdut vctrl ibias en vbp vbn vdd_vtoi 0 vtoi

* stage mirror copies at the stage finger sizes, for current per um
Vsinkd sinkd 0 0.5
Vsourced sourced 0 {vdd-0.3}
Vprobe_n probe_n sinkd 0
Vprobe_p sourced probe_p 0
XMN0 probe_n vbn 0 0 sky130_fd_pr__nfet_01v8 W=5.25 L=0.7 nf=3 ad=0.7612 as=0.7612 pd=6.12 ps=6.12
XMP0 probe_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.45 L=0.5 nf=3 ad=3.110 as=3.110 pd=22.32 ps=22.32
XMN1 sinkd vbn 0 0 sky130_fd_pr__nfet_01v8 W=5.25 L=0.7 nf=3 ad=0.7612 as=0.7612 pd=6.12 ps=6.12
XMP1 sourced vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.45 L=0.5 nf=3 ad=3.110 as=3.110 pd=22.32 ps=22.32
XMN2 sinkd vbn 0 0 sky130_fd_pr__nfet_01v8 W=5.25 L=0.7 nf=3 ad=0.7612 as=0.7612 pd=6.12 ps=6.12
XMP2 sourced vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.45 L=0.5 nf=3 ad=3.110 as=3.110 pd=22.32 ps=22.32
XMN3 sinkd vbn 0 0 sky130_fd_pr__nfet_01v8 W=5.25 L=0.7 nf=3 ad=0.7612 as=0.7612 pd=6.12 ps=6.12
XMP3 sourced vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.45 L=0.5 nf=3 ad=3.110 as=3.110 pd=22.32 ps=22.32
XMN4 sinkd vbn 0 0 sky130_fd_pr__nfet_01v8 W=5.25 L=0.7 nf=3 ad=0.7612 as=0.7612 pd=6.12 ps=6.12
XMP4 sourced vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.45 L=0.5 nf=3 ad=3.110 as=3.110 pd=22.32 ps=22.32
XMN5 sinkd vbn 0 0 sky130_fd_pr__nfet_01v8 W=5.25 L=0.7 nf=3 ad=0.7612 as=0.7612 pd=6.12 ps=6.12
XMP5 sourced vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.45 L=0.5 nf=3 ad=3.110 as=3.110 pd=22.32 ps=22.32
XMN6 sinkd vbn 0 0 sky130_fd_pr__nfet_01v8 W=5.25 L=0.7 nf=3 ad=0.7612 as=0.7612 pd=6.12 ps=6.12
XMP6 sourced vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.45 L=0.5 nf=3 ad=3.110 as=3.110 pd=22.32 ps=22.32
XMN7 sinkd vbn 0 0 sky130_fd_pr__nfet_01v8 W=5.25 L=0.7 nf=3 ad=0.7612 as=0.7612 pd=6.12 ps=6.12
XMP7 sourced vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.45 L=0.5 nf=3 ad=3.110 as=3.110 pd=22.32 ps=22.32

.control
* running
dc vctrl 0.6 1.2 0.005
let is = -i(vprobe_n)
let is_source = -i(vprobe_p)
let vds_lvt = v(vbp) - v(xdut.vs)
let follow = deriv(v(xdut.vs))
let slope = deriv(is)
meas dc min_vds_lvt min vds_lvt from=0.7 to=1.1
meas dc vd_lvt_min min v(vbp) from=0.7 to=1.1
meas dc slope_max max slope from=0.7 to=1.1
meas dc slope_min min slope from=0.7 to=1.1
meas dc is_0p7 find is at=0.7
meas dc is_0p9 find is at=0.9
meas dc is_1p1 find is at=1.1
meas dc is_source_0p9 find is_source at=0.9
meas dc follow_0p7 find follow at=0.7
meas dc idd_0p9 find i(vsupply) at=0.9
let slope_spread = slope_max/slope_min
let fine_ratio = is_1p1/is_0p7
let is_0p9_ua = is_0p9*1e6
let sink_ua_per_um = is_0p9*1e6/5.25
let source_ua_per_um = is_source_0p9*1e6/21.45
let gmr_0p7 = follow_0p7/(1-follow_0p7)
let idd_vtoi_ua = idd_0p9*1e6
print slope_spread fine_ratio is_0p9_ua sink_ua_per_um source_ua_per_um gmr_0p7 idd_vtoi_ua

* disabled
alter ven dc=0
dc vctrl 0.6 1.2 0.05
let leak = abs(i(vprobe_n)) + abs(i(vprobe_p))
let supply = abs(i(vsupply))
meas dc leak_max max leak
meas dc supply_max max supply
let is_off_na = leak_max*1e9
let idd_off_na = supply_max*1e9
print is_off_na idd_off_na
.endc
.end
