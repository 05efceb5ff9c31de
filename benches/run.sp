diaring whole VCO at the centre band and VTUNE 0.9 V
.include diaring_fixture.spice
.param band0=0 band1=0 band2=1 vtune=0.9

.control
set wr_singlescale
set wr_vecnames
let limit = 150n
let step = 25p

* run until settled
* The run stops once two successive eight-period averages of CK0 from 30 ns after EN agree within
* 0.08 %. The post step's rule is 0.1 %, and the margin covers the two ways of placing an edge. Edges are counted from early, and offset skips one that falls before
* from, because meas ignores a crossing whose step starts before its from time.
* delete all also drops the save list, so the list is given again after every delete.
delete all
save v(vdd) v(en) v(ck0) v(ck90) v(ck180) v(ck270)
stop when time > 30n
tran $&step $&limit
let last = length(time) - 1
let level = v(vdd)[last]/2
meas tran enable when v(en)=$&level rise=1
let from = enable + 30n
let early = from - 2*step
let window = 1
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
    if abs((edge_c - edge_b) - (edge_b - edge_a)) <= 0.8e-3*(edge_b - edge_a)
      echo "settled window $&window ends $&edge_c"
      let finished = 1
    else
      let window = window + 1
      let needed = needed + 8
    end
  end
  if time[last] >= limit - 1p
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
    save v(vdd) v(en) v(ck0) v(ck90) v(ck180) v(ck270)
    stop when time > $&next
    resume
  end
end


wrdata run.txt v(vdd) v(en) v(ck0) v(ck90) v(ck180) v(ck270)
.endc
