diaring pushing and supply current at 625 MHz
.include diaring_fixture.spice
.save v(vdd) v(en) v(ck0) i(vsupply)

.control
set wr_singlescale
set wr_vecnames
let target = 625e6
let band = 4
let best = -1
let tuned = 0
let tries = 0

* band search
* Walk from BAND 4 to a band that reaches 625 MHz, then try its neighbour on the side that brings VTUNE
* nearer 0.9 V and keep the better of the two, as a CDR would when it sets its band.
while tries < 6
  let bit2 = floor(band/4)
  let bit1 = floor((band - 4*bit2)/2)
  let bit0 = band - 4*bit2 - 2*bit1
  alterparam band0 = $&bit0
  alterparam band1 = $&bit1
  alterparam band2 = $&bit2
  alterparam vtune = 0.7
  reset
  tran 25p 70n
  let half = v(vdd)[0]/2
  set level = "$&half"
  meas tran edge_first when v(ck0)=$level rise=1 from=32n
  meas tran edge_last when v(ck0)=$level rise=9 from=32n
  let span = edge_last - edge_first
  set span_low = "$&span"
  destroy all
  alterparam vtune = 1.1
  reset
  tran 25p 70n
  meas tran edge_first when v(ck0)=$level rise=1 from=32n
  meas tran edge_last when v(ck0)=$level rise=9 from=32n
  let span = edge_last - edge_first
  set span_high = "$&span"
  destroy all
  let low = 8/$span_low
  let high = 8/$span_high
  echo "search band $&band low $&low high $&high"
  let direction = 0
  if high < target
    let direction = 1
  end
  if low > target
    let direction = -1
  end
  if direction = 0
    let moved = 0.7 + 0.4*(target - low)/(high - low)
    if best < 0
      let best = band
      let tuned = moved
      let direction = 1
      if moved < 0.9
        let direction = -1
      end
    else
      if abs(moved - 0.9) < abs(tuned - 0.9)
        let best = band
        let tuned = moved
      end
      let tries = 6
    end
  else
    if best >= 0
      let tries = 6
    end
  end
  let band = band + direction
  if band > 7
    let tries = 6
  end
  if band < 0
    let tries = 6
  end
  let tries = tries + 1
end
if best < 0
  echo "Error: no band reaches 625 MHz"
end
let bit2 = floor(best/4)
let bit1 = floor((best - 4*bit2)/2)
let bit0 = best - 4*bit2 - 2*bit1
alterparam band0 = $&bit0
alterparam band1 = $&bit1
alterparam band2 = $&bit2
echo "push band $&best vtune $&tuned"
alterparam vtune = $&tuned

foreach step -0.05 0 0.05
  alterparam dvdd = $step
  reset
  tran 25p 100n
  wrdata push_s{$step}.txt v(vdd) v(en) v(ck0) i(vsupply)
  destroy all
end
.endc
