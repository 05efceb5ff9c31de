diaring pushing and supply current at 625 MHz
.include diaring_fixture.spice

.control
set wr_singlescale
set wr_vecnames
let target = 625e6
let limit = 400n
let step = 25p
let band = 4
let vtune = 0.7
let dvdd = 0
let stage = 0
let best = -1
let tuned = 0
let tries = 0
let refinements = 0
let done = 0
let low = 0
let high = 0
let best_low = 0
let best_high = 0
let left = 0.7
let right = 1.1
let left_frequency = 0
let right_frequency = 0
let direction = 0
let moved = 0
let side = 0

* Each pass is one run, settled within 0.08 %, inside the post step's rule. Stage 0 walks from BAND 4 to a band that
* reaches 625 MHz, runs each band at VTUNE 0.7 and 1.1 V, and keeps the band whose interpolated VTUNE is
* nearer 0.9 V, as a CDR would when it sets its band. Stage 1 closes in on 625 MHz by regula falsi at the
* nominal supply, to within 0.3 %, and stage 2 steps the supply by -50 and +50 mV.
while done = 0
  let bit2 = floor(band/4)
  let bit1 = floor((band - 4*bit2)/2)
  let bit0 = band - 4*bit2 - 2*bit1
  alterparam band0 = $&bit0
  alterparam band1 = $&bit1
  alterparam band2 = $&bit2
  alterparam vtune = $&vtune
  alterparam dvdd = $&dvdd
  reset

  * run until settled, as in the sweep
  * delete all also drops the save list, so the list is given again after every delete.
  delete all
  save v(vdd) v(en) v(ck0) i(vsupply)
  stop when time > 30n
  tran $&step $&limit
  let last = length(time) - 1
  let level = v(vdd)[last]/2
  meas tran enable when v(en)=$&level rise=1
  let from = enable + 30n
  let early = from - 2*step
  let window = 1
  let frequency = 0
  let finished = 0
  while finished = 0
    let last = length(time) - 1
    let above = v(ck0) gt level
    let after = time gt early
    let rising = (above[1,last] gt above[0,last - 1]) * after[0,last - 1]
    let found = floor(mean(rising)*last + 0.5)
    let offset = 0
    if found > 0
      meas tran first_edge when v(ck0)=$&level rise=1 from=$&early
      if first_edge < from
        let offset = 1
      end
    end
    let needed = 8*window + 9 + offset
    if found >= needed
      let rise_a = 8*window - 7 + offset
      let rise_b = rise_a + 8
      let rise_c = rise_b + 8
      meas tran edge_a when v(ck0)=$&level rise=$&rise_a from=$&early
      meas tran edge_b when v(ck0)=$&level rise=$&rise_b from=$&early
      meas tran edge_c when v(ck0)=$&level rise=$&rise_c from=$&early
      let frequency = 8/(edge_c - edge_b)
      if abs((edge_c - edge_b) - (edge_b - edge_a)) <= 0.8e-3*(edge_b - edge_a)
        let finished = 1
      else
        let window = window + 1
        let needed = needed + 8
      end
    end
    if time[last] >= limit - 1p
      echo "Error: CK0 did not settle at band $&band vtune $&vtune"
      let finished = 1
    end
    if finished = 0
      let next = time[last] + 2n
      if found >= 3
        let rise_z = found - 1
        meas tran edge_y when v(ck0)=$&level rise=1 from=$&early
        meas tran edge_z when v(ck0)=$&level rise=$&rise_z from=$&early
        let period = (edge_z - edge_y)/(rise_z - 1)
        let next = edge_z + (needed - rise_z + 0.5)*period
        if next < time[last] + period/4
          let next = time[last] + period/4
        end
      end
      delete all
      save v(vdd) v(en) v(ck0) i(vsupply)
      stop when time > $&next
      resume
    end
  end

  * keep the run, then the search state in the constant plot
  if stage = 1
    wrdata push_s0.txt v(vdd) v(en) v(ck0) i(vsupply)
  end
  if stage = 2
    if dvdd < 0
      wrdata push_s-0.05.txt v(vdd) v(en) v(ck0) i(vsupply)
    else
      wrdata push_s0.05.txt v(vdd) v(en) v(ck0) i(vsupply)
    end
  end
  set measured = "$&frequency"
  setplot const
  destroy all
  let frequency = $measured

  * band search
  if stage = 0
    if vtune < 0.9
      let low = frequency
      let vtune = 1.1
    else
      let high = frequency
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
          let best_low = low
          let best_high = high
          let direction = 1
          if moved < 0.9
            let direction = -1
          end
        else
          if abs(moved - 0.9) < abs(tuned - 0.9)
            let best = band
            let tuned = moved
            let best_low = low
            let best_high = high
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
      let vtune = 0.7
      if tries >= 6
        if best < 0
          echo "Error: no band reaches 625 MHz"
          let done = 1
        end
        let stage = 1
        let band = best
        let vtune = tuned
        let left = 0.7
        let right = 1.1
        let left_frequency = best_low
        let right_frequency = best_high
      end
    end
    continue
  end

  * VTUNE search at the nominal supply
  if stage = 1
    echo "refine band $&band vtune $&vtune frequency $&frequency"
    let refinements = refinements + 1
    if abs(frequency - target) <= 3e-3*target
      let stage = 2
    else
      if refinements >= 5
        echo "VTUNE search ended at $&frequency Hz"
        let stage = 2
      else
        * the end kept twice in a row is pulled halfway to the target (Illinois), so the bracket keeps shrinking
        if frequency < target
          let left = vtune
          let left_frequency = frequency
          if side < 0
            let right_frequency = target + (right_frequency - target)/2
          end
          let side = -1
        else
          let right = vtune
          let right_frequency = frequency
          if side > 0
            let left_frequency = target + (left_frequency - target)/2
          end
          let side = 1
        end
        let vtune = left + (right - left)*(target - left_frequency)/(right_frequency - left_frequency)
      end
    end
    if stage = 2
      echo "push band $&band vtune $&vtune"
      let dvdd = -0.05
    end
    continue
  end

  * supply steps
  if dvdd < 0
    let dvdd = 0.05
  else
    let done = 1
  end
end
.endc
