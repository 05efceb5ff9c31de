.subckt tune_mux VTUNE VTEST TEST_EN VCTRL VDD VSS

* select complement
XMINVP test_enb TEST_EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ drives 8 um of gate in a few tens of ps
XMINVN test_enb TEST_EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 $ drives 8 um of gate in a few tens of ps

* loop path, on while TEST_EN is low
XMTUNEN VTUNE test_enb VCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=1.16 as=0.58 pd=6.32 ps=4.58 $ carries the low end
XMTUNEP VTUNE TEST_EN VCTRL VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=4 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ 2.9 kohm at 0.85 V, ss cold, in the four 2.5 um fingers that are drawn

* tester path, on while TEST_EN is high
XMTESTN VTEST TEST_EN VCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=1.16 as=0.58 pd=6.32 ps=4.58 $ carries the low end
XMTESTP VTEST test_enb VCTRL VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=4 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ 2.9 kohm at 0.85 V, ss cold, in the four 2.5 um fingers that are drawn
.ends tune_mux
