* extracted-style netlist for the finger merge tests
.subckt cell A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=2.2 w=1 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.4 ps=3.6 w=1 l=0.15
X2 A B G VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X3 A G B VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.15
X4 bot A sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 A VSS 1.5f
C1 A B 0.25f
.ends
