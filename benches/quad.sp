diaring quadrature error near 625 MHz (BAND 5, VTUNE 0.93 V at tt)
.include diaring_fixture.spice
.param band0=1 band1=0 band2=1 vtune=0.93
.save v(vdd) v(en) v(ck0) v(ck90) v(ck180) v(ck270) v(xdut.p1) v(xdut.p3) v(xdut.n1) v(xdut.n3)
.tran 10p 100n
.control
set wr_singlescale
set wr_vecnames
run
wrdata quad.txt v(vdd) v(en) v(ck0) v(ck90) v(ck180) v(ck270) v(xdut.p1) v(xdut.p3) v(xdut.n1) v(xdut.n3)
.endc
