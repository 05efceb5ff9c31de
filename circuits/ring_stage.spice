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
XMIPP OUTP INP rail VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ minimum length, strong enough that the source sets the edge, at less than half the lvt gate area
XMINP OUTP INP sinkp VSS sky130_fd_pr__nfet_01v8 W=14 L=0.15 nf=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ strong enough that the sink, not the switch, sets the edge at 1.1 V
XMLPP OUTP OUTN rail VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ latch at 0.5 of the inverter breaks the static state
XMLNP OUTP OUTN sinkp VSS sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=2 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ latch at 0.5 of the inverter breaks the static state

* n half
XMIPN OUTN INN rail VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ minimum length, strong enough that the source sets the edge, at less than half the lvt gate area
XMINN OUTN INN sinkn VSS sky130_fd_pr__nfet_01v8 W=14 L=0.15 nf=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ strong enough that the sink, not the switch, sets the edge at 1.1 V
XMLPN OUTN OUTP rail VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ latch at 0.5 of the inverter breaks the static state
XMLNN OUTN OUTP sinkn VSS sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=2 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ latch at 0.5 of the inverter breaks the static state

.ends ring_stage
