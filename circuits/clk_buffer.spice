* clk_buffer: three-inverter clock buffer with a gated tap

.subckt clk_buffer IN OUT TAP_EN TAP VDD VSS

* first inverter
XMN1 STAGE1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.25 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ area for 7 mV trip sigma
XMP1 STAGE1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=0.25 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ twice the nfet

* second inverter
XMN2 STAGE2 STAGE1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of about three
XMP2 STAGE2 STAGE1 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet

* output inverter
XMN3 OUT STAGE2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ flop clock pin plus 20 fF route
XMP3 OUT STAGE2 VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet

* tap nand
* TAP_EN sits at the top of the nmos stack so that the STAGE2 device always
* sees its source at VSS, which keeps the enabled and disabled copies' loads alike.
XMN4 TAP TAP_EN STACK VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pair for the prescaler clock
XMN5 STACK STAGE2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pair for the prescaler clock
XMP4 TAP TAP_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds TAP high when disabled
XMP5 TAP STAGE2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ rise into the prescaler clock load
.ends
