* whole-VCO bench sources and loads
.include ../circuits/diaring_vco.spice

.param vdd=1.8 dvdd=0 supply={vdd+dvdd} supply0={vdd+dvdd} tramp=0.1n
.param en0=0 en1=0 ten=2n
.param vtune=0.9 vtest=0.9 test=0 ttest=1n band0=0 band1=0 band2=1

* supply and bias, with the loads on a supply of their own
Vsupply vdd 0 pwl(0 {supply0} {tramp} {supply})
Vload vload 0 pwl(0 {supply0} {tramp} {supply})
Ibias 0 ibias 20u
Rbias ibias 0 1meg

* loop filter impedance on VTUNE
Vtune_source vtune_source 0 {vtune}
Rloop vtune_source vtune 10k
Cloop vtune 0 10p
Vtest_source vtest_source 0 {vtest}
Rtest vtest_source vtest 50

* logic pins through 50 ohm with 100 ps edges
Ven en_source 0 pwl(0 {en0*supply} {ten} {en1*supply} {ten+0.1n} {supply})
Ren en_source en 50
* TEST_EN steps to its level at ttest, as a tester raises it after the VCO runs
Vtest_en test_en_source 0 pwl(0 0 {ttest} 0 {ttest+0.1n} {test*supply})
Rtest_en test_en_source test_en 50
Vband0 band0_source 0 {band0*supply}
Rband0 band0_source band0 50
Vband1 band1_source 0 {band1*supply}
Rband1 band1_source band1 50
Vband2 band2_source 0 {band2*supply}
Rband2 band2_source band2 50

xdut vtune vtest test_en en ibias band0 band1 band2 ck0 ck90 ck180 ck270 ckt vdd 0 diaring_vco

* sampling flip-flops and route on every clock, and the first test flip-flop on CKT
xsample0 ck0 0 0 0 vload vload sample0 sky130_fd_sc_hd__dfxtp_1
xsample90 ck90 0 0 0 vload vload sample90 sky130_fd_sc_hd__dfxtp_1
xsample180 ck180 0 0 0 vload vload sample180 sky130_fd_sc_hd__dfxtp_1
xsample270 ck270 0 0 0 vload vload sample270 sky130_fd_sc_hd__dfxtp_1
Croute0 ck0 0 20f
Croute90 ck90 0 20f
Croute180 ck180 0 20f
Croute270 ck270 0 20f
xsample_ckt ckt 0 0 0 vload vload sample_ckt sky130_fd_sc_hd__dfxtp_1

* The sampling flops hold their state with a static clock, so the operating point is told where they start.
* Without it gmin and source stepping can fail (seen at ff_cold with VDD 50 mV high), and ngspice falls back to a transient operating point.
.nodeset v(sample0)=0 v(sample90)=0 v(sample180)=0 v(sample270)=0 v(sample_ckt)=0
