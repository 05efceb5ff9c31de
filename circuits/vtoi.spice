.subckt vtoi VCTRL IBIAS EN VBP VBPC VBN VDD VSS

* enable
* EN gates the sinks only. The pmos bias stays settled, so a start waits for VBN alone.
XMENP enb EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum lvt inverter
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum lvt inverter
XMOFFN VBN enb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=8.32 $ holds VBN near 10 mV against the copy current

* bias copies
XMBD IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ six 1 um fingers, long for matching
XMFIX VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ fixed part, 2/3 of the pin current sets r near 1.44
XMBC VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=18 L=2 nf=18 ad=5.22 as=5.22 pd=46.44 ps=46.44 $ cascode bias at 3x the pin current, so VBPC recovers from the start kick in a few ns
XMPB VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=22.5 L=2 nf=5 ad=3.26 as=3.26 pd=25.4 ps=25.4 $ long diode puts the mirror vsd near 0.25 V
XMDECAP VDD VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=10 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ about 3.4 pF to VDD, inverted at VSG 0.9 V, holds VBPC against the cascode gate charge

* v to i
XMVI VBP VCTRL vs vs sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96 $ weak inversion keeps gm r above 6 at ss cold
XR1 vs r1 VSS sky130_fd_pr__res_high_po W=0.69 L=18 $ four legs of the degeneration meander
XR2 r1 r2 VSS sky130_fd_pr__res_high_po W=0.69 L=18
XR3 r2 r3 VSS sky130_fd_pr__res_high_po W=0.69 L=18
XR4 r3 VSS VSS sky130_fd_pr__res_high_po W=0.69 L=18

* cascoded mirror input
XMPIN pin VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one 5 um stage finger
XMPINC VBP VBPC pin VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one 5 um stage finger

* sink mirror
XMPN pn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2 $ four input copies charge the sink gates within a few ns
XMPNC VBN VBPC pn VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2 $ cascode of the copy
XMNVBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=4 ad=0.725 as=0.725 pd=6.16 ps=6.16 $ four sink fingers

* wire
Cwire_vbp VBP VSS 5f
Cwire_vbpc VBPC VSS 5f
Cwire_vbn VBN VSS 5f
.ends vtoi
