* ring_stage: pseudo-differential current-starved stage with its latch

.subckt ring_stage INP INN OUTP OUTN VBP VBN VDD VSS

* shared source, split sinks
* The P and N halves switch in opposite directions, so one source serves both. Each half has its own sink,
* so that with the sinks off (EN low) no path joins the two outputs of a stage and the reset draws no current.
* The source has no cascode. A cascode on a fixed bias sat in triode at 1.62 V and acted as a resistor that did
* not follow VTUNE, which compressed the top of every band.
XMSRC rail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=343.2 L=0.5 nf=48 ad=49.76 as=49.76 pd=357.12 ps=357.12 $ 48 copies of the 7.15/0.5 um diode finger, long enough that the current follows the rail less at 1.62 V
XMSINKP sinkp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=0.7 nf=56 ad=14.21 as=14.21 pd=114.2 ps=114.2 $ 56 copies of the diode finger, 7/6 of the source so the falling edge is no slower than the rising one
XMSINKN sinkn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=0.7 nf=56 ad=14.21 as=14.21 pd=114.2 ps=114.2 $ 56 copies of the diode finger, 7/6 of the source so the falling edge is no slower than the rising one

* p half
XMIPP OUTP INP rail VDD sky130_fd_pr__pfet_01v8 W=28 L=0.15 nf=8 ad=4.06 as=4.06 pd=30.03 ps=30.03 $ minimum length, and no wider because its gate is the largest load on the ring node
XMINP OUTP INP sinkp VSS sky130_fd_pr__nfet_01v8 W=9.8 L=0.15 nf=2 ad=1.421 as=1.421 pd=10.31 ps=10.31 $ strong enough that the sink, not the switch, sets the edge at 1.1 V
XMLPP OUTP OUTN rail VDD sky130_fd_pr__pfet_01v8 W=12.6 L=0.15 nf=4 ad=1.827 as=1.827 pd=13.62 ps=13.62 $ latch at 0.45 of the switch breaks the static state at hot corners, and a stronger one slows the top band at ss
XMLNP OUTP OUTN sinkp VSS sky130_fd_pr__nfet_01v8 W=4.41 L=0.15 nf=2 ad=0.6395 as=0.6395 pd=4.92 ps=4.92 $ latch at 0.45 of the switch breaks the static state at hot corners, and a stronger one slows the top band at ss

* n half
XMIPN OUTN INN rail VDD sky130_fd_pr__pfet_01v8 W=28 L=0.15 nf=8 ad=4.06 as=4.06 pd=30.03 ps=30.03 $ minimum length, and no wider because its gate is the largest load on the ring node
XMINN OUTN INN sinkn VSS sky130_fd_pr__nfet_01v8 W=9.8 L=0.15 nf=2 ad=1.421 as=1.421 pd=10.31 ps=10.31 $ strong enough that the sink, not the switch, sets the edge at 1.1 V
XMLPN OUTN OUTP rail VDD sky130_fd_pr__pfet_01v8 W=12.6 L=0.15 nf=4 ad=1.827 as=1.827 pd=13.62 ps=13.62 $ latch at 0.45 of the switch breaks the static state at hot corners, and a stronger one slows the top band at ss
XMLNN OUTN OUTP sinkn VSS sky130_fd_pr__nfet_01v8 W=4.41 L=0.15 nf=2 ad=0.6395 as=0.6395 pd=4.92 ps=4.92 $ latch at 0.45 of the switch breaks the static state at hot corners, and a stronger one slows the top band at ss

.ends ring_stage
