.subckt tune_mux VTUNE VTEST TEST_EN EN VCTRL VDD VSS

* select complement
XMINVP test_enb TEST_EN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ fast, since both paths conduct until test_enb switches and the tester's charge lands on the loop filter
XMINVN test_enb TEST_EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ half the pmos

* loop path, on while TEST_EN is low
XMTUNEN VTUNE test_enb VCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=1.16 as=0.58 pd=6.32 ps=4.58 $ carries the low end
XMTUNEP VTUNE TEST_EN VCTRL VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=4 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ 2.9 kohm at 0.85 V, ss cold, in the four 2.5 um fingers that are drawn

* tester path, on while TEST_EN is high
XMTESTN VTEST TEST_EN VCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=1.16 as=0.58 pd=6.32 ps=4.58 $ carries the low end
XMTESTP VTEST test_enb VCTRL VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=4 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ 2.9 kohm at 0.85 V, ss cold, in the four 2.5 um fingers that are drawn

* charge return on VTUNE
* As EN rises and the V-to-I's foot closes, its gate takes about 0.1 pC from VCTRL, 11 mV on a 10 pF loop filter
* that the filter's 10 kohm would return only over 100 ns. The channel of XMKICK gives about as much back as EN
* rises. It sits on the loop filter's side, where it adds nothing to the charge that VCTRL moves at TEST_EN's edges.
XMKICK EN VTUNE EN VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=4 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ within 4 mV of the kick from VTUNE 0.7 to 1.1 V
.ends tune_mux
