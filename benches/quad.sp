diaring quadrature error at 625 MHz, each mismatch sample tuned there first
.include diaring_fixture.spice

.control
set wr_singlescale
set wr_vecnames
let target = 625e6
let limit = 400n
let band = 5
let vtune = 0.86
let step = 50p
let stage = 0
let probes = 0
let previous_vtune = 0
let previous_frequency = 0
let next_vtune = 0
let mirrored = 0
let kept_band = 0
let kept_vtune = 0
let kept_settled = 0
let settled = 0
let done = 0

* A run keeps its mismatch across alterparam and reset, so each sample tunes itself to 625 MHz here.
* Stage 0 probes at 50 ps steps and moves VTUNE by the secant through the last two probes in the band,
* leaving the band when VTUNE would pass 0.7 or 1.1 V. It starts at BAND 5 and 0.86 V, where the typical die
* without mismatch reaches 625 MHz, so most samples need two probes. A 50 ps probe reads up to 0.3 % low,
* well inside the 615 to 635 MHz that the quadrature run must land in.
* Stage 1 is the quadrature run. It runs without a step limit up to the start of the accepted windows of the
* probe at the same band and VTUNE, and takes 10 ps steps from there, over every window that it and the post
* step read.
while done = 0
  let bit2 = floor(band/4)
  let bit1 = floor((band - 4*bit2)/2)
  let bit0 = band - 4*bit2 - 2*bit1
  alterparam band0 = $&bit0
  alterparam band1 = $&bit1
  alterparam band2 = $&bit2
  alterparam vtune = $&vtune
  reset

  * run until settled, as in the sweep
  * delete all also drops the save list, so the list is given again after every delete.
  if stage = 0
    set saved = ( v(vdd) v(en) v(ck0) )
  else
    set saved = ( v(vdd) v(en) v(ck0) v(ck90) v(ck180) v(ck270) v(xdut.p1) v(xdut.p3) v(xdut.n1) v(xdut.n3) )
  end
  delete all
  save $saved
  if stage = 0
    stop when time > 30n
  else
    set nostepsizelimit
    stop when time > $&settled
  end
  tran $&step $&limit
  let last = length(time) - 1
  let level = v(vdd)[last]/2
  meas tran enable when v(en)=$&level rise=1
  let from = enable + 30n

  * fine steps from here on
  * ngspice takes the step limit afresh on resume, so the 10 ps limit holds from the pause on. The windows
  * start two steps after the pause, so that no edge is counted on the coarse points or at the end of the
  * data, and the post step reads the same time from quad_fine.txt.
  if stage = 1
    unset nostepsizelimit
    let from = time[last] + 2*step
    let fine_from = from
    print fine_from > quad_fine.txt
  end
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
      save $saved
      stop when time > $&next
      resume
    end
  end

  * quadrature run
  * The post step reads the other clocks up to half a period past the settled window, so the run goes on
  * for one more period.
  if stage = 1
    let next = edge_c + (edge_c - edge_b)/8
    if time[last] < next
      delete all
      save $saved
      stop when time > $&next
      resume
    end
    wrdata quad.txt $saved
    echo "quad band $&band vtune $&vtune after $&probes probes, windows from $&from s"
    let done = 1
    continue
  end

  * search state in the constant plot
  set measured = "$&frequency"
  set measured_start = "$&edge_a"
  setplot const
  destroy all
  let frequency = $measured
  let settled = $measured_start
  let probes = probes + 1
  echo "probe band $&band vtune $&vtune frequency $&frequency"
  if probes >= 10
    echo "search ended at $&frequency Hz after $&probes probes"
    let stage = 1
    let step = 10p
    continue
  end

  * neighbour band
  * A CDR keeps the band whose VTUNE is nearer 0.9 V, as the push bench does. One probe in the
  * neighbouring band at VTUNE mirrored about 0.9 V tells which band that is.
  if mirrored = 1
    let mirrored = 2
    if (frequency - target)*(band - kept_band) > 0
      let band = kept_band
      let vtune = kept_vtune
      let settled = kept_settled
      let stage = 1
      let step = 10p
      continue
    end
  end
  if abs(frequency - target) <= 3e-3*target
    let stage = 1
    let step = 10p
    if mirrored = 0
      if abs(vtune - 0.9) > 0.05
        let kept_band = band
        let kept_vtune = vtune
        let kept_settled = settled
        if vtune < 0.9
          let band = band - 1
        else
          let band = band + 1
        end
        if band >= 0
          if band <= 7
            let mirrored = 1
            let stage = 0
            let step = 50p
            let vtune = 1.8 - kept_vtune
            let previous_frequency = 0
          end
        end
        if mirrored = 0
          let band = kept_band
        end
      end
    end
    continue
  end

  * secant in the band
  * The first step in a band assumes that the frequency moves by its own value per volt, which is near
  * the middle bands' slope. The secant corrects it from the second probe on.
  let next_vtune = vtune + (target - frequency)/frequency
  if previous_frequency > 0
    if frequency ne previous_frequency
      let next_vtune = vtune + (target - frequency)*(vtune - previous_vtune)/(frequency - previous_frequency)
    end
  end
  let previous_vtune = vtune
  let previous_frequency = frequency
  let vtune = next_vtune

  * next band
  if vtune > 1.1
    if band < 7
      let band = band + 1
      let vtune = 0.9
      let previous_frequency = 0
    else
      let vtune = 1.1
    end
  end
  if vtune < 0.7
    if band > 0
      let band = band - 1
      let vtune = 0.9
      let previous_frequency = 0
    else
      let vtune = 0.7
    end
  end
end
.endc
