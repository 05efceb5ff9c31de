* ring_stage: pseudo-differential current-starved stage with its latch

.subckt ring_stage INP INN OUTP OUTN VBP VBN VDD VSS

* shared source, split sinks
* The P and N halves switch in opposite directions, so one source serves both. Each half has its own sink,
* so that with the sinks off (EN low) no path joins the two outputs of a stage and the reset draws no current.
* The source has no cascode. A cascode on a fixed bias sat in triode at 1.62 V and acted as a resistor that did
* not follow VTUNE, which compressed the top of every band.
XMSRC rail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=343.2 L=0.5 nf=48 ad=49.76 as=49.76 pd=357.12 ps=357.12 $ 48 fingers of 7.15/0.5 um, ten times the mirror input, long enough that the current follows the rail less at 1.62 V
XMSINKP sinkp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=0.7 nf=56 ad=14.21 as=14.21 pd=114.2 ps=114.2 $ 56 copies of the diode finger, 7/6 of the source so the falling edge is no slower than the rising one
XMSINKN sinkn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=0.7 nf=56 ad=14.21 as=14.21 pd=114.2 ps=114.2 $ 56 copies of the diode finger, 7/6 of the source so the falling edge is no slower than the rising one

* p half
XMIPP OUTP INP rail VDD sky130_fd_pr__pfet_01v8 W=36.4 L=0.15 nf=12 ad=5.278 as=5.278 pd=39.46 ps=39.46 $ 1.3 times the former 28 um: at ss_hot the weaker switch left the rail so high that the source fell out of saturation
XMINP OUTP INP sinkp VSS sky130_fd_pr__nfet_01v8_lvt W=11.76 L=0.15 nf=2 ad=1.705 as=1.705 pd=12.27 ps=12.27 $ low threshold for drive without more gate, so the sink node falls far enough for the sink to saturate at ss_hot
XMLPP OUTP OUTN rail VDD sky130_fd_pr__pfet_01v8 W=8.82 L=0.15 nf=4 ad=1.279 as=1.279 pd=9.84 ps=9.84 $ 0.24 of the switch: with the low-threshold n latch this still breaks the static state at VTUNE 0.7 V, and every fF less speeds the top band
XMLNP OUTP OUTN sinkp VSS sky130_fd_pr__nfet_01v8_lvt W=4.41 L=0.15 nf=2 ad=0.6395 as=0.6395 pd=4.92 ps=4.92 $ low threshold like its switch, so the pair tracks over corners; at 0.375 of the switch it breaks the static state at VTUNE 0.7 V at the five corners

* n half
XMIPN OUTN INN rail VDD sky130_fd_pr__pfet_01v8 W=36.4 L=0.15 nf=12 ad=5.278 as=5.278 pd=39.46 ps=39.46 $ 1.3 times the former 28 um: at ss_hot the weaker switch left the rail so high that the source fell out of saturation
XMINN OUTN INN sinkn VSS sky130_fd_pr__nfet_01v8_lvt W=11.76 L=0.15 nf=2 ad=1.705 as=1.705 pd=12.27 ps=12.27 $ low threshold for drive without more gate, so the sink node falls far enough for the sink to saturate at ss_hot
XMLPN OUTN OUTP rail VDD sky130_fd_pr__pfet_01v8 W=8.82 L=0.15 nf=4 ad=1.279 as=1.279 pd=9.84 ps=9.84 $ 0.24 of the switch: with the low-threshold n latch this still breaks the static state at VTUNE 0.7 V, and every fF less speeds the top band
XMLNN OUTN OUTP sinkn VSS sky130_fd_pr__nfet_01v8_lvt W=4.41 L=0.15 nf=2 ad=0.6395 as=0.6395 pd=4.92 ps=4.92 $ low threshold like its switch, so the pair tracks over corners; at 0.375 of the switch it breaks the static state at VTUNE 0.7 V at the five corners

.ends ring_stage
