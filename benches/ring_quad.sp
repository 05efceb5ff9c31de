ring_core systematic quadrature error at BAND 5 and VTUNE 0.9 V, vtoi bias and clock buffer loads
.include ../circuits/vtoi.spice
.include ../circuits/clk_buffer.spice
.include ../circuits/ring_core.spice

* supply, bias and tuning as in the whole-VCO fixture
Vsupply vdd 0 {vdd}
Ibias 0 ibias 20u
Rbias ibias 0 1meg
Vtune_source vtune_source 0 0.9
Rloop vtune_source vtune 10k
Cloop vtune 0 10p

* EN rises at 2 ns, BAND 5
Ven en_source 0 pwl(0 0 2n 0 2.1n {vdd})
Ren en_source en 50
Vband0 band0 0 {vdd}
Vband1 band1 0 0
Vband2 band2 0 {vdd}

xbias vtune ibias en vbp vbn vdd 0 vtoi
xcore p1 p2 p3 p4 n1 n2 n3 n4 vbp vbn en band0 band1 band2 vdd 0 ring_core

* the four clock buffers with their taps off, each driving its route
xbuf0 p1 ck0 0 tap0 vdd 0 clk_buffer
xbuf90 p3 ck90 0 tap90 vdd 0 clk_buffer
xbuf180 n1 ck180 0 tap180 vdd 0 clk_buffer
xbuf270 n3 ck270 0 tap270 vdd 0 clk_buffer
Croute0 ck0 0 20f
Croute90 ck90 0 20f
Croute180 ck180 0 20f
Croute270 ck270 0 20f

.save v(vdd) v(p1) v(p3) v(n1) v(n3)
.tran 5p 64n

.control
run
meas tran supply find v(vdd) at=1n
let half = supply / 2

* every node needs nine rising edges after 40 ns, or no figure is printed
let last = length(time) - 1
let late = time gt 40n
let edges_ok = 1
foreach node p1 p3 n1 n3
  let above = 0*time
  let above = v($node) gt half
  let rising = (above[1,last] gt above[0,last - 1]) * late[1,last]
  let found = floor(mean(rising)*last + 0.5)
  if found < 9
    let edges_ok = 0
  end
end

* edges of eight settled cycles, each node against the P1 edge of its cycle
let dp3 = 0
let dn1 = 0
let dn3 = 0
meas tran first when v(p1)=$&half rise=1 td=40n
meas tran last when v(p1)=$&half rise=9 td=40n
let period = (last - first) / 8
foreach k 1 2 3 4 5 6 7 8
  meas tran ref when v(p1)=$&half rise=$k td=40n
  meas tran ep3 when v(p3)=$&half rise=$k td=40n
  meas tran en1 when v(n1)=$&half rise=$k td=40n
  meas tran en3 when v(n3)=$&half rise=$k td=40n
  let dp3 = dp3 + (ep3 - ref) - period * floor((ep3 - ref) / period)
  let dn1 = dn1 + (en1 - ref) - period * floor((en1 - ref) / period)
  let dn3 = dn3 + (en3 - ref) - period * floor((en3 - ref) / period)
end

* errors of the four intervals against 90 degrees
let e1 = 360 * (dp3 / 8) / period - 90
let e2 = 360 * (dn1 - dp3) / 8 / period - 90
let e3 = 360 * (dn3 - dn1) / 8 / period - 90
let e4 = 360 - 360 * (dn3 / 8) / period - 90
let error_deg = abs(e1)
if abs(e2) > error_deg
  let error_deg = abs(e2)
end
if abs(e3) > error_deg
  let error_deg = abs(e3)
end
if abs(e4) > error_deg
  let error_deg = abs(e4)
end
let freq_mhz = 1e-6 / period
if edges_ok = 1
  echo "interval errors $&e1 $&e2 $&e3 $&e4"
  echo "error_deg = $&error_deg"
  echo "freq_mhz = $&freq_mhz"
else
  echo "ring_quad: a ring node has fewer than nine rising edges after 40 ns, so no figure"
end
.endc
