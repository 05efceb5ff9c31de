* ring_core: four stages with the crossed wrap, band banks, reset and dummies
.include ring_stage.spice
.include band_bank.spice

.subckt ring_core P1 P2 P3 P4 N1 N2 N3 N4 VBP VBN EN BAND0 BAND1 BAND2 VDD VSS

* stages, crossed at the wrap
xstage1 N4 P4 P1 N1 VBP VBN VDD VSS ring_stage
xstage2 P1 N1 P2 N2 VBP VBN VDD VSS ring_stage
xstage3 P2 N2 P3 N3 VBP VBN VDD VSS ring_stage
xstage4 P3 N3 P4 N4 VBP VBN VDD VSS ring_stage

* band select, code 0 switches every bit in
XMB0P s0 BAND0 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, drives eight switch gates
XMB0N s0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, drives eight switch gates
XMB1P s1 BAND1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, drives eight switch gates
XMB1N s1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, drives eight switch gates
XMB2P s2 BAND2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, drives eight switch gates
XMB2N s2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, drives eight switch gates

* banks
xbank_p1 P1 s0 s1 s2 VSS band_bank
xbank_p2 P2 s0 s1 s2 VSS band_bank
xbank_p3 P3 s0 s1 s2 VSS band_bank
xbank_p4 P4 s0 s1 s2 VSS band_bank
xbank_n1 N1 s0 s1 s2 VSS band_bank
xbank_n2 N2 s0 s1 s2 VSS band_bank
xbank_n3 N3 s0 s1 s2 VSS band_bank
xbank_n4 N4 s0 s1 s2 VSS band_bank

* reset
* Every node carries the same pair of switches, so all eight nodes see the same load.
* While EN is low the sinks are off and the sources on, so a node can be held low only where both of its pull-ups
* are off. P1 and P3 are pulled low and the other six nodes high, which leaves stages 1 and 3 differential and
* draws no current.
XMENP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=8.32 $ drives eight switch gates
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight switch gates
XMRN_P1 P1 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds a node with both pull-ups off
XMRP_P1 P1 VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ load only
XMRN_N1 N1 VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ load only
XMRP_N1 N1 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds a node high, never against a pull-down
XMRN_P2 P2 VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ load only
XMRP_P2 P2 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds a node high, never against a pull-down
XMRN_N2 N2 VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ load only
XMRP_N2 N2 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds a node high, never against a pull-down
XMRN_P3 P3 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds a node with both pull-ups off
XMRP_P3 P3 VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ load only
XMRN_N3 N3 VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ load only
XMRP_N3 N3 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds a node high, never against a pull-down
XMRN_P4 P4 VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ load only
XMRP_P4 P4 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds a node high, never against a pull-down
XMRN_N4 N4 VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ load only
XMRP_N4 N4 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds a node high, never against a pull-down

* dummy buffer inputs, the first two inverters of clk_buffer and the gate of the third
XMD1N_P2 d1_p2 P2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.25 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of the buffer input
XMD1P_P2 d1_p2 P2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=0.25 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ copy of the buffer input
XMD2N_P2 d2_p2 d1_p2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the buffer load
XMD2P_P2 d2_p2 d1_p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the buffer load
XMD1N_P4 d1_p4 P4 VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.25 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of the buffer input
XMD1P_P4 d1_p4 P4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=0.25 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ copy of the buffer input
XMD2N_P4 d2_p4 d1_p4 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the buffer load
XMD2P_P4 d2_p4 d1_p4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the buffer load
XMD1N_N2 d1_n2 N2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.25 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of the buffer input
XMD1P_N2 d1_n2 N2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=0.25 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ copy of the buffer input
XMD2N_N2 d2_n2 d1_n2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the buffer load
XMD2P_N2 d2_n2 d1_n2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the buffer load
XMD1N_N4 d1_n4 N4 VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.25 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of the buffer input
XMD1P_N4 d1_n4 N4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=0.25 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ copy of the buffer input
XMD2N_N4 d2_n4 d1_n4 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the buffer load
XMD2P_N4 d2_n4 d1_n4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the buffer load
XMD3N_P2 d3_p2 d2_p2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load of the second inverter, as the output inverter's gate
XMD3P_P2 d3_p2 d2_p2 VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load of the second inverter, as the output inverter's gate
XMD3N_P4 d3_p4 d2_p4 VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load of the second inverter, as the output inverter's gate
XMD3P_P4 d3_p4 d2_p4 VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load of the second inverter, as the output inverter's gate
XMD3N_N2 d3_n2 d2_n2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load of the second inverter, as the output inverter's gate
XMD3P_N2 d3_n2 d2_n2 VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load of the second inverter, as the output inverter's gate
XMD3N_N4 d3_n4 d2_n4 VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load of the second inverter, as the output inverter's gate
XMD3P_N4 d3_n4 d2_n4 VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load of the second inverter, as the output inverter's gate

.ends ring_core
