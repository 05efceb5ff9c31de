diaring model bench, 8 bands x 5 VTUNE points and a supply step at VTUNE 0.9 V
.include model_setup.spice

.control
set wr_singlescale
set wr_vecnames
let limit = 400n
foreach band 0 1 2 3 4 5 6 7
  let bit2 = floor($band/4)
  let bit1 = floor(($band - 4*bit2)/2)
  let bit0 = $band - 4*bit2 - 2*bit1
  alterparam band0 = $&bit0
  alterparam band1 = $&bit1
  alterparam band2 = $&bit2

  * Every band takes a 50 ps step, where the sweep deck gives the upper four 25 ps. BAND 7 then reads 0.1 to
  * 0.3 % low at tt, alike at the fit points and the checked points, and its runs are shorter.
  let step = 50p

  foreach dvdd 0 0.05
    alterparam dvdd = $dvdd
    set points = ( 0.7 0.8 0.9 1.0 1.1 )
    if $dvdd > 0
      set points = ( 0.9 )
    end

    foreach point $points
      alterparam vtune = $point
      reset

      * run until settled
      * Each run stops as the sweep deck's do, once two successive eight-period averages of CK0 from 30 ns
      * after EN agree within 0.08 %, so the post step's 0.1 % rule holds when it reads them.
      delete all
      save v(vdd) v(en) v(ck0)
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
            echo "settled band $band vtune $point dvdd $dvdd window $&window ends $&edge_c"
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
          save v(vdd) v(en) v(ck0)
          stop when time > $&next
          resume
        end
      end

      wrdata model_b{$band}_v{$point}_s{$dvdd}.txt v(vdd) v(en) v(ck0)
      destroy all
    end
  end
end
.endc
