.subckt vtoi VCTRL IBIAS EN VBP VBN VDD VSS

* enable
* EN gates the sinks only. The pmos bias stays settled, so a start waits for VBN alone.
XMENP enb EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum lvt inverter
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum lvt inverter
XMOFFN VBN enb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=8.32 $ holds VBN near 20 mV against the copy current

* bias copies
XMBD IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=6 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ six 1 um fingers, long for matching
XMFIX VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=8 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ fixed part, 4/3 of the pin current
XMBC VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=2 nf=12 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ cascode bias at twice the pin current, now that VBPC drives only the input and sink-copy cascodes
XMPB VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15.75 L=2 nf=7 ad=2.284 as=2.284 pd=17.78 ps=17.78 $ long diode puts the mirror vsd near 0.25 V at the current density it always had

* v to i, straight into the stage mirror diode
* A gain mirror between the V-to-I and the diode multiplied its own mismatch into every stage, so the V-to-I
* now carries the whole diode current. Its current is capped by the linearity at ff_cold and the VCTRL load.
XMVI VBP VCTRL vs vs sky130_fd_pr__nfet_01v8_lvt W=136 L=0.35 nf=16 ad=19.72 as=19.72 pd=140.6 ps=140.6 $ short for a lower threshold and less gate, so gm r stays above 4 at 0.7 V and VCTRL returns within 1 mV in 160 ns
XMPED vs IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pedestal of a third of the pin current keeps the V-to-I out of weak inversion at 0.7 V when cold

* degeneration, two legs of two
XR1 vs r1 VSS sky130_fd_pr__res_high_po W=1.41 L=29 $ 6.6 kohm in all
XR2 r1 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=29
XR3 vs r3 VSS sky130_fd_pr__res_high_po W=1.41 L=29
XR4 r3 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=29

* cascoded mirror input
XMPIN pin VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=34.32 L=0.5 nf=4 ad=4.976 as=4.976 pd=35.48 ps=35.48 $ a tenth of the stage source at its length, in 8.58 um fingers, so the source stays in saturation at ss_hot (five 7.15 um fingers would move 625 MHz into BAND 4)
XMPINC VBP VBPC pin VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ holds the diode near the vsd that the stage sources see at the middle of an edge

* sink mirror
* The sink chain sets half of every period. Its copy carries 5/3 of the input current, and the sinks 7/6 of the source's.
XMPN pn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=57.2 L=0.5 nf=8 ad=8.294 as=8.294 pd=59.52 ps=59.52 $ eight stage source fingers
XMPNC VBN VBPC pn VDD sky130_fd_pr__pfet_01v8_lvt W=33.36 L=0.35 nf=8 ad=4.837 as=4.837 pd=35.68 ps=35.68 $ at the input cascode's current density, so both mirror drains sit alike over VTUNE
XMNVBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=14 L=0.7 nf=8 ad=2.03 as=2.03 pd=16.32 ps=16.32 $ eight sink fingers

* wire
Cwire_vbp VBP VSS 5f
Cwire_vbpc VBPC VSS 5f
Cwire_vbn VBN VSS 5f
.ends vtoi
