diaring whole VCO at the centre band and VTUNE 0.9 V
.include diaring_fixture.spice
.param band0=0 band1=0 band2=1 vtune=0.9
.save v(vdd) v(en) v(ck0) v(ck90) v(ck180) v(ck270)
.tran 25p 150n
.control
set wr_singlescale
set wr_vecnames
run
wrdata run.txt v(vdd) v(en) v(ck0) v(ck90) v(ck180) v(ck270)
.endc
