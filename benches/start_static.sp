diaring start from the static state of the crossed ring with EN high
.include diaring_fixture.spice
.param en0=1 en1=1 vtune=0.7 band0=0 band1=0 band2=0
.param level1=0 level2=1 level3=0 level4=1
.ic v(xdut.p1)={level1*vdd} v(xdut.n1)={level1*vdd} v(xdut.p2)={level2*vdd} v(xdut.n2)={level2*vdd}
.ic v(xdut.p3)={level3*vdd} v(xdut.n3)={level3*vdd} v(xdut.p4)={level4*vdd} v(xdut.n4)={level4*vdd}
.save v(vdd) v(en) v(ck0) v(ck90)

.control
set wr_singlescale
set wr_vecnames
foreach band 0 7
  let bit = floor($band/4)
  alterparam band0 = $&bit
  alterparam band1 = $&bit
  alterparam band2 = $&bit
  foreach state 1 2
    set name = alternate
    if $state = 2
      set name = middle
      alterparam level1 = 0.5
      alterparam level2 = 0.5
      alterparam level3 = 0.5
      alterparam level4 = 0.5
    end
    reset
    tran 25p 130n
    wrdata static_b{$band}_{$name}.txt v(vdd) v(en) v(ck0) v(ck90)
    destroy all
  end
  alterparam level1 = 0
  alterparam level2 = 1
  alterparam level3 = 0
  alterparam level4 = 1
end
.endc
