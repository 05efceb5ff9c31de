* ring_stage: pseudo-differential current-starved stage with its latch

.subckt ring_stage INP INN OUTP OUTN VBP VBPC VBN VDD VSS

* shared source, split sinks
* The P and N halves switch in opposite directions, so one source serves both. Each half has its own sink,
* so that with the sinks off (EN low) no path joins the two outputs of a stage and the reset draws no current.
XMSRC src VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=270 L=0.35 nf=54 ad=39.15 as=39.15 pd=285.66 ps=285.66 $ 54 copies of the 5 um mirror finger
XMCAS rail VBPC src VDD sky130_fd_pr__pfet_01v8_lvt W=270 L=0.35 nf=54 ad=39.15 as=39.15 pd=285.66 ps=285.66 $ cascode matches the mirror input
XMSINKP sinkp VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=67.5 L=0.5 nf=54 ad=9.79 as=9.79 pd=83.16 ps=83.16 $ 54 copies of the 1.25 um sink finger
XMSINKN sinkn VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=67.5 L=0.5 nf=54 ad=9.79 as=9.79 pd=83.16 ps=83.16 $ 54 copies of the 1.25 um sink finger

* p half
XMIPP OUTP INP rail VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2 $ lvt keeps the rail drop small at 1.62 V and -40 C
XMINP OUTP INP sinkp VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=0.87 pd=8.32 ps=8.32 $ switch, not the current limit
XMLPP OUTP OUTN rail VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ latch at 0.6 of the inverter breaks the static state
XMLNP OUTP OUTN sinkp VSS sky130_fd_pr__nfet_01v8 W=3.6 L=0.15 nf=1 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ latch at 0.6 of the inverter breaks the static state

* n half
XMIPN OUTN INN rail VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2 $ lvt keeps the rail drop small at 1.62 V and -40 C
XMINN OUTN INN sinkn VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=0.87 pd=8.32 ps=8.32 $ switch, not the current limit
XMLPN OUTN OUTP rail VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ latch at 0.6 of the inverter breaks the static state
XMLNN OUTN OUTP sinkn VSS sky130_fd_pr__nfet_01v8 W=3.6 L=0.15 nf=1 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ latch at 0.6 of the inverter breaks the static state

* rail wires
Cwire_rail rail VSS 6f
Cwire_sinkp sinkp VSS 4f
Cwire_sinkn sinkn VSS 4f
.ends ring_stage
