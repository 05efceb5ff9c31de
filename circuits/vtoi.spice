.subckt vtoi VCTRL IBIAS EN VBP VBN VDD VSS

* enable
* EN low is a power-down. The copies' drains and the V-to-I's foot open, VBP and VBPC go to VDD and VBN to VSS,
* so only leakage flows. The copy gates stay on the diode, which keeps its pin current, so they need no time at start.
XMENP enb EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum lvt inverter
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum lvt inverter
XMOFFN VBN enb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=8.32 $ empties the sink gates quickly
XMOFFP VBP EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2 ad=0.58 as=0.87 pd=4.58 ps=8.32 $ lifts the source gates to VDD within a few ns
XMOFFC VBPC EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode gates off
XMFIXS VBP EN fixd VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, VBP leaves it over 0.8 V
XMBCS VBPC EN bcd VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch
XMFOOT rb EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ about 20 ohm, 0.3 % of the degeneration, and the pedestal's foot too


* start-up pulse
* EN's rising edge opens a pulse of about 5 ns (enb through a 30 kohm, 0.2 pF delay), while the chain is still
* at its rails. The boost copies sink and source the charge of the bias lines in that time.
XRDLY1 enb dly1 VSS sky130_fd_pr__res_high_po W=0.35 L=10.5 $ three 10 kohm legs, about 5 ns with the gate
XRDLY2 dly1 dly2 VSS sky130_fd_pr__res_high_po W=0.35 L=10.5
XRDLY3 dly2 dly VSS sky130_fd_pr__res_high_po W=0.35 L=10.5
XMDLYC VSS dly VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.2 pF in inversion above 0.5 V
XMLATP late dly VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulse end
XMLATN late dly VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulse end
XMNORP1 nor1 enb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost is neither enb nor late
XMNORP2 boost late nor1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost is neither enb nor late
XMNORN1 boost enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ boost is neither enb nor late
XMNORN2 boost late VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ boost is neither enb nor late
XMBSTIP boostb boost VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ for the pmos boost
XMBSTIN boostb boost VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ for the pmos boost

* boost copies
XMBSTP VBP boost bstp VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
XMBSTPC bstp IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ short copy, its ratio needs no accuracy
XMBSTC VBPC boost bstc VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XMBSTCC bstc IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short copy
XMBSTN VBN boostb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.5 L=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ charges the sink gates

* bias copies
XMBD IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=6 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ six 1 um fingers, long for matching
XMFIX fixd IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=8 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ fixed part, 4/3 of the pin current
XMBC bcd IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=2 nf=12 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ cascode bias at twice the pin current, now that VBPC drives only the input and sink-copy cascodes
XMPB VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15.75 L=2 nf=7 ad=2.284 as=2.284 pd=17.78 ps=17.78 $ long diode puts the mirror vsd near 0.25 V at the current density it always had

* v to i, straight into the stage mirror diode
* A gain mirror between the V-to-I and the diode multiplied its own mismatch into every stage, so the V-to-I
* now carries the whole diode current. Its current is capped by the linearity at ff_cold and the VCTRL load.
XMVI VBP VCTRL vs vs sky130_fd_pr__nfet_01v8_lvt W=136 L=0.35 nf=16 ad=19.72 as=19.72 pd=140.6 ps=140.6 $ short for a lower threshold and less gate, so gm r stays above 4 at 0.7 V and VCTRL returns within 1 mV in 160 ns
XMPED vs IBIAS rb VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pedestal of a third of the pin current keeps the V-to-I out of weak inversion at 0.7 V when cold

* degeneration, two legs of two
XR1 vs r1 VSS sky130_fd_pr__res_high_po W=1.41 L=29 $ 6.6 kohm in all
XR2 r1 rb VSS sky130_fd_pr__res_high_po W=1.41 L=29
XR3 vs r3 VSS sky130_fd_pr__res_high_po W=1.41 L=29
XR4 r3 rb VSS sky130_fd_pr__res_high_po W=1.41 L=29

* cascoded mirror input
XMPIN pin VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=34.32 L=0.5 nf=6 ad=4.976 as=4.976 pd=36.06 ps=36.06 $ a tenth of the stage source at its length, in the sink copy's 5.72 um fingers so the two interleave (five 7.15 um fingers would move 625 MHz into BAND 4)
XMPINC VBP VBPC pin VDD sky130_fd_pr__pfet_01v8_lvt W=20.01 L=0.35 nf=6 ad=2.901 as=2.901 pd=21.75 ps=21.75 $ holds the diode near the vsd that the stage sources see at the middle of an edge

* sink mirror
* The sink chain sets half of every period. Its copy carries 5/3 of the input current, and the sinks 7/6 of the source's.
XMPN pn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=57.2 L=0.5 nf=10 ad=8.294 as=8.294 pd=60.1 ps=60.1 $ 5/3 of the input, ten fingers interleaved with its six
XMPNC VBN VBPC pn VDD sky130_fd_pr__pfet_01v8_lvt W=33.35 L=0.35 nf=10 ad=4.836 as=4.836 pd=36.25 ps=36.25 $ at the input cascode's current density, so both mirror drains sit alike over VTUNE
XMNVBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=14 L=0.7 nf=8 ad=2.03 as=2.03 pd=16.32 ps=16.32 $ eight sink fingers

.ends vtoi
