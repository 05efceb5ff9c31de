.subckt vtoi VCTRL IBIAS EN VBP VBPC VBN VDD VSS

* enable
* EN gates the sinks only. The pmos bias stays settled, so a start waits for VBN alone.
XMENP enb EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum lvt inverter
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum lvt inverter
XMOFFN VBN enb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=8.32 $ holds VBN near 10 mV against the copy current

* bias copies
XMBD IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ six 1 um fingers, long for matching
XMFIX vix IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ fixed part, 1/3 of the pin current
XMBC VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=36 L=2 nf=36 ad=10.44 as=10.44 pd=92.88 ps=92.88 $ cascode bias at 6x the pin current, so VBPC recovers from the start kick within 30 ns
XMPB VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=45 L=2 nf=10 ad=6.53 as=6.53 pd=47.9 ps=47.9 $ long diode puts the mirror vsd near 0.25 V

* v to i
XMVI vix VCTRL vs vs sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48 $ weak inversion keeps gm r above 6 at ss cold, and 0.5 pF on VCTRL
* degeneration meander
XR1 vs r1 VSS sky130_fd_pr__res_high_po W=0.69 L=18 $ four legs
XR2 r1 r2 VSS sky130_fd_pr__res_high_po W=0.69 L=18
XR3 r2 r3 VSS sky130_fd_pr__res_high_po W=0.69 L=18
XR4 r3 VSS VSS sky130_fd_pr__res_high_po W=0.69 L=18

* gain of four into the stage mirror
* The V-to-I drives a one-finger diode, so its gate and drain stay small. A 1:4 copy through an nmos mirror then
* feeds the four-finger diode that sets VBP, which recovers from the start kick within 30 ns.
XMPX xin vix VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one stage finger
XMPXC vix VBPC xin VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, as in the stage
XMPG gin vix VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2 $ four fingers
XMPGC vgn VBPC gin VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2 $ cascode of the copy
XMNG vgn vgn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ long for matching
XMNGC VBP vgn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ copy of the diode

* cascoded mirror input
XMPIN pin VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2 $ four stage fingers
XMPINC VBP VBPC pin VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2 $ cascode of the input

* sink mirror
XMPN pn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2 $ four input copies, so VBN settles within about 20 ns
XMPNC VBN VBPC pn VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=2.9 pd=23.2 ps=23.2 $ cascode of the copy
XMNVBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=4 ad=0.725 as=0.725 pd=6.16 ps=6.16 $ four sink fingers

* wire
Cwire_vbp VBP VSS 5f
Cwire_vbpc VBPC VSS 5f
Cwire_vbn VBN VSS 5f
Cwire_vix vix VSS 2f
Cwire_vgn vgn VSS 2f
.ends vtoi
