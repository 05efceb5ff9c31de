* test_prescaler: TSPC divide-by-two for the test clock

.subckt test_prescaler CLK TEST_EN EN CKT VDD VSS

* run while TEST_EN and EN are high
* With EN low the ring and so CLK stop high, and a running prescaler would leave its dynamic nodes to drift into
* a crowbar current (71 uA at ff_hot with TEST_EN high), so EN stops it too.
XMRUNP1 runb TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nand
XMRUNP2 runb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nand
XMRUNN1 runb TEST_EN runs VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nand
XMRUNN2 runs EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nand
XMRUNP3 run runb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives two gates
XMRUNN3 run runb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives two gates

* input latch, transparent while CLK is low
XMP1 LATCH STATE VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair charges SAMPLE in half a period
XMP2 SAMPLE CLK LATCH VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair charges SAMPLE in half a period
XMN1 SAMPLE STATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, half width

* precharged stage
* run low cuts the discharge path and holds PRECHARGE high, so STATE settles
* low and stays there even if CLK keeps toggling.
XMP3 PRECHARGE CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within the low phase
XMN2 PRECHARGE SAMPLE STACK1 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high stack sets the critical edge
XMN3 STACK1 CLK STACK2 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high stack sets the critical edge
XMN4 STACK2 run VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high stack sets the critical edge
XMP4 PRECHARGE run VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only holds the node

* output latch, evaluates while CLK is high
* the clocked device sits next to STATE so that FOOT never shares charge with it
XMP5 STATE PRECHARGE VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wins over a partly discharged PRECHARGE
XMN5 STATE CLK FOOT VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack
XMN6 FOOT PRECHARGE VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack

* output buffer
XMN7 STATEB STATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeps STATE light
XMP7 STATEB STATE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet
XMN8 CKT STATEB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic clock pin and route
XMP8 CKT STATEB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nfet
.ends
