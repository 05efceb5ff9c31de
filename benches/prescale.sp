diaring test prescaler ratio, CK0 against CKT in BAND 7 at VTEST 1.1 V
.include diaring_fixture.spice
.param band0=1 band1=1 band2=1 vtest=1.1 test=1 ttest=1n
.save v(vdd) v(en) v(ck0) v(ckt)
.tran 10p 110n

.control
set wr_singlescale
set wr_vecnames
run
wrdata prescale.txt v(vdd) v(en) v(ck0) v(ckt)
.endc
