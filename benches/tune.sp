diaring tuning-port bandwidth, VCTRL to the stage current, on the vtoi with a replica of every stage bias device
.include ../circuits/vtoi.spice
.param vdd=1.8 vtune=0.7
.param sink_width=98 sink_fingers=56 source_width=343.2 source_fingers=48 source_length=0.5

* supply, bias and the tuning input
Vsupply vdd 0 {vdd}
Ibias 0 ibias 20u
Rbias ibias 0 1meg
Vctrl vctrl 0 {vtune} ac 1
Cwire_vctrl vctrl 0 5f
xdut vctrl ibias vdd vbp vbn vdd 0 vtoi

* bias lines between the blocks, as the analog top and the extracted ring_core give them
* ring_core's own wiring on VBP and VBN, 0.26 and 0.32 pF in make layout's merged extraction
Cwire_vbp vbp 0 10f
Cwire_vbn vbn 0 10f
Cring_vbp vbp 0 0.26p
Cring_vbn vbn 0 0.32p

* four stage sources and eight stage sinks, their drains at the middle of an edge
Vsource_drain source_drain 0 {vdd-0.3}
Vsink_drain sink_drain 0 0.5
Vsource_sense source1 source_drain 0
Vsink_sense sink_drain sink1 0
XMsource1 source1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W={source_width} L={source_length} nf={source_fingers} ad={0.145*source_width} as={0.145*source_width} pd={source_width+0.29*source_fingers} ps={source_width+0.29*source_fingers}
XMsource2 source_drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W={source_width} L={source_length} nf={source_fingers} ad={0.145*source_width} as={0.145*source_width} pd={source_width+0.29*source_fingers} ps={source_width+0.29*source_fingers}
XMsource3 source_drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W={source_width} L={source_length} nf={source_fingers} ad={0.145*source_width} as={0.145*source_width} pd={source_width+0.29*source_fingers} ps={source_width+0.29*source_fingers}
XMsource4 source_drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W={source_width} L={source_length} nf={source_fingers} ad={0.145*source_width} as={0.145*source_width} pd={source_width+0.29*source_fingers} ps={source_width+0.29*source_fingers}
XMsink1 sink1 vbn 0 0 sky130_fd_pr__nfet_01v8 W={sink_width} L=0.7 nf={sink_fingers} ad={0.145*sink_width} as={0.145*sink_width} pd={sink_width+0.29*sink_fingers} ps={sink_width+0.29*sink_fingers}
XMsink2 sink_drain vbn 0 0 sky130_fd_pr__nfet_01v8 W={sink_width} L=0.7 nf={sink_fingers} ad={0.145*sink_width} as={0.145*sink_width} pd={sink_width+0.29*sink_fingers} ps={sink_width+0.29*sink_fingers}
XMsink3 sink_drain vbn 0 0 sky130_fd_pr__nfet_01v8 W={sink_width} L=0.7 nf={sink_fingers} ad={0.145*sink_width} as={0.145*sink_width} pd={sink_width+0.29*sink_fingers} ps={sink_width+0.29*sink_fingers}
XMsink4 sink_drain vbn 0 0 sky130_fd_pr__nfet_01v8 W={sink_width} L=0.7 nf={sink_fingers} ad={0.145*sink_width} as={0.145*sink_width} pd={sink_width+0.29*sink_fingers} ps={sink_width+0.29*sink_fingers}
XMsink5 sink_drain vbn 0 0 sky130_fd_pr__nfet_01v8 W={sink_width} L=0.7 nf={sink_fingers} ad={0.145*sink_width} as={0.145*sink_width} pd={sink_width+0.29*sink_fingers} ps={sink_width+0.29*sink_fingers}
XMsink6 sink_drain vbn 0 0 sky130_fd_pr__nfet_01v8 W={sink_width} L=0.7 nf={sink_fingers} ad={0.145*sink_width} as={0.145*sink_width} pd={sink_width+0.29*sink_fingers} ps={sink_width+0.29*sink_fingers}
XMsink7 sink_drain vbn 0 0 sky130_fd_pr__nfet_01v8 W={sink_width} L=0.7 nf={sink_fingers} ad={0.145*sink_width} as={0.145*sink_width} pd={sink_width+0.29*sink_fingers} ps={sink_width+0.29*sink_fingers}
XMsink8 sink_drain vbn 0 0 sky130_fd_pr__nfet_01v8 W={sink_width} L=0.7 nf={sink_fingers} ad={0.145*sink_width} as={0.145*sink_width} pd={sink_width+0.29*sink_fingers} ps={sink_width+0.29*sink_fingers}

.control
op
let source_ua = i(vsource_sense)*1e6
let sink_ua = i(vsink_sense)*1e6
print source_ua sink_ua

* a dead V-to-I or a sense of the wrong sign must not pass as a wide band
if source_ua < 1 or sink_ua < 1
  echo "error: the stage replicas carry no current"
  quit 1
end

ac dec 40 10k 1g
let mean = (i(vsource_sense) + i(vsink_sense))/2
let gain = mag(mean)/mag(mean[0])
let source_gain = mag(i(vsource_sense))/mag(i(vsource_sense)[0])
let sink_gain = mag(i(vsink_sense))/mag(i(vsink_sense)[0])
meas ac bandwidth when gain=0.70710678 fall=1
meas ac source_bandwidth when source_gain=0.70710678 fall=1
meas ac sink_bandwidth when sink_gain=0.70710678 fall=1
let bandwidth_mhz = bandwidth/1e6
let source_mhz = source_bandwidth/1e6
let sink_mhz = sink_bandwidth/1e6
let transconductance_us = mag(mean[0])*1e6
print bandwidth_mhz source_mhz sink_mhz transconductance_us
.endc
.end
