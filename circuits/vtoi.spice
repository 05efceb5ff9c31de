.subckt vtoi VCTRL IBIAS EN VBP VBPC VBN VDD VSS

* enable
XMENP enb EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum lvt inverter
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum lvt inverter
XMOFFI IBIAS enb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the pin current when off
XMOFFP VBP EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up only, no dc load
XMOFFC VBPC EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up only, no dc load
XMOFFN VBN enb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only, no dc load

* bias copies
XMBD IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ six 1 um fingers, long for matching
XMFIX VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ fixed part, 2/3 of the pin current sets r near 1.44
XMBC VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ cascode bias, 2/3 of the pin current, slews the cascode gates at start
XMPB VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long diode puts the mirror vsd near 0.25 V

* v to i
XMVI VBP VCTRL vs vs sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96 $ weak inversion keeps gm r above 6 at ss cold
XR1 vs r1 VSS sky130_fd_pr__res_high_po W=0.69 L=18 $ four legs of the degeneration meander
XR2 r1 r2 VSS sky130_fd_pr__res_high_po W=0.69 L=18
XR3 r2 r3 VSS sky130_fd_pr__res_high_po W=0.69 L=18
XR4 r3 rb VSS sky130_fd_pr__res_high_po W=0.69 L=18
XMRSW rb EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 % of r

* cascoded mirror input
XMPIN pin VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one 5 um stage finger
XMPINC VBP VBPC pin VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one 5 um stage finger

* sink mirror
XMPN pn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of the input
XMPNC VBN VBPC pn VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of the input
XMNVBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.25 L=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ one 1.25 um sink finger

* wire
Cwire_vbp VBP VSS 5f
Cwire_vbpc VBPC VSS 5f
Cwire_vbn VBN VSS 5f
.ends vtoi
