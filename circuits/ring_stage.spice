* ring_stage: pseudo-differential current-starved stage with its latch

.subckt ring_stage INP INN OUTP OUTN VBP VBPC VBN VDD VSS

* shared source, split sinks
* The P and N halves switch in opposite directions, so one source serves both. Each half has its own sink,
* so that with the sinks off (EN low) no path joins the two outputs of a stage and the reset draws no current.
XMSRC src VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=280 L=0.35 nf=56 ad=40.6 as=40.6 pd=296.24 ps=296.24 $ 56 copies of the 5 um mirror finger
XMCAS rail VBPC src VDD sky130_fd_pr__pfet_01v8_lvt W=280 L=0.35 nf=56 ad=40.6 as=40.6 pd=296.24 ps=296.24 $ cascode matches the mirror input
XMSINKP sinkp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=0.7 nf=56 ad=14.21 as=14.21 pd=114.2 ps=114.2 $ 56 copies of the sink finger, standard threshold for its lower mismatch
XMSINKN sinkn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=98 L=0.7 nf=56 ad=14.21 as=14.21 pd=114.2 ps=114.2 $ 56 copies of the sink finger, standard threshold for its lower mismatch

* p half
XMIPP OUTP INP rail VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ minimum length, strong enough that the source sets the edge, and no stronger because its gate loads the ring node
XMINP OUTP INP sinkp VSS sky130_fd_pr__nfet_01v8 W=11.2 L=0.15 nf=2 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ strong enough that the sink, not the switch, sets the edge at 1.1 V
XMLPP OUTP OUTN rail VDD sky130_fd_pr__pfet_01v8 W=14.4 L=0.15 nf=4 ad=2.088 as=2.088 pd=15.56 ps=15.56 $ latch at 0.45 of the switch breaks the static state at hot corners, and a stronger one slows the top band at ss
XMLNP OUTP OUTN sinkp VSS sky130_fd_pr__nfet_01v8 W=5.04 L=0.15 nf=2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ latch at 0.45 of the switch breaks the static state at hot corners, and a stronger one slows the top band at ss

* n half
XMIPN OUTN INN rail VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ minimum length, strong enough that the source sets the edge, and no stronger because its gate loads the ring node
XMINN OUTN INN sinkn VSS sky130_fd_pr__nfet_01v8 W=11.2 L=0.15 nf=2 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ strong enough that the sink, not the switch, sets the edge at 1.1 V
XMLPN OUTN OUTP rail VDD sky130_fd_pr__pfet_01v8 W=14.4 L=0.15 nf=4 ad=2.088 as=2.088 pd=15.56 ps=15.56 $ latch at 0.45 of the switch breaks the static state at hot corners, and a stronger one slows the top band at ss
XMLNN OUTN OUTP sinkn VSS sky130_fd_pr__nfet_01v8 W=5.04 L=0.15 nf=2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ latch at 0.45 of the switch breaks the static state at hot corners, and a stronger one slows the top band at ss

.ends ring_stage
