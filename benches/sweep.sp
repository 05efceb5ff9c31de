diaring tuning sweep, 8 bands x 5 VTUNE points
.include diaring_fixture.spice
.save v(vdd) v(en) v(ck0)

.control
set wr_singlescale
set wr_vecnames
foreach band 0 1 2 3 4 5 6 7
  let bit2 = floor($band/4)
  let bit1 = floor(($band - 4*bit2)/2)
  let bit0 = $band - 4*bit2 - 2*bit1
  alterparam band0 = $&bit0
  alterparam band1 = $&bit1
  alterparam band2 = $&bit2
  let stop = 34n + 40*(1 + (7 - $band)*0.2286)/650e6
  foreach point 0.7 0.8 0.9 1.0 1.1
    alterparam vtune = $point
    reset
    tran 25p $&stop
    wrdata sweep_b{$band}_v{$point}.txt v(vdd) v(en) v(ck0)
    destroy all
  end
end
.endc
