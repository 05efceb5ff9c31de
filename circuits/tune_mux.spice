.subckt tune_mux VTUNE VTEST TEST_EN VCTRL VDD VSS

* select complement
XMINVP test_enb TEST_EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 8 um of gate in a few tens of ps
XMINVN test_enb TEST_EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 8 um of gate in a few tens of ps

* loop path, on while TEST_EN is low
XMTUNEN VTUNE test_enb VCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the low end
XMTUNEP VTUNE TEST_EN VCTRL VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.9 kohm at 0.85 V, ss cold

* tester path, on while TEST_EN is high
XMTESTN VTEST TEST_EN VCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the low end
XMTESTP VTEST test_enb VCTRL VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.9 kohm at 0.85 V, ss cold
.ends tune_mux
