diaring pushing and supply current at 625 MHz
.include diaring_fixture.spice
.save v(vdd) v(en) v(ck0) i(vsupply)

.control
set wr_singlescale
set wr_vecnames
let target = 625e6
let band = 4
let tuned = 0
let tries = 0

* band and VTUNE search from the two ends of each band
while tries < 5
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
  if high < target
    let band = band + 1
  else
    if low > target
      let band = band - 1
    else
      let tuned = 0.7 + 0.4*(target - low)/(high - low)
      let tries = 5
    end
  end
  if band > 7
    let tries = 5
  end
  if band < 0
    let tries = 5
  end
  let tries = tries + 1
end
if tuned = 0
  echo "Error: no band reaches 625 MHz"
end

* of two bands that reach 625 MHz, take the one that does so nearer VTUNE 0.9 V
let other = band + 1
if tuned < 0.9
  let other = band - 1
end
if other >= 0
  if other <= 7
    let bit2 = floor(other/4)
    let bit1 = floor((other - 4*bit2)/2)
    let bit0 = other - 4*bit2 - 2*bit1
    alterparam band0 = $&bit0
    alterparam band1 = $&bit1
    alterparam band2 = $&bit2
    alterparam vtune = 0.7
    reset
    tran 25p 70n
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
    echo "search band $&other low $&low high $&high"
    if low <= target
      if high >= target
        let moved = 0.7 + 0.4*(target - low)/(high - low)
        if abs(moved - 0.9) < abs(tuned - 0.9)
          let band = other
          let tuned = moved
        end
      end
    end
  end
end
let bit2 = floor(band/4)
let bit1 = floor((band - 4*bit2)/2)
let bit0 = band - 4*bit2 - 2*bit1
alterparam band0 = $&bit0
alterparam band1 = $&bit1
alterparam band2 = $&bit2
echo "push band $&band vtune $&tuned"
alterparam vtune = $&tuned

foreach step -0.05 0 0.05
  alterparam dvdd = $step
  reset
  tran 25p 100n
  wrdata push_s{$step}.txt v(vdd) v(en) v(ck0) i(vsupply)
  destroy all
end
.endc
