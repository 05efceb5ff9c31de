test_prescaler: divide-by-two on the clk_buffer tap
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/clk_buffer.spice
.include circuits/test_prescaler.spice

.param vdd=1.8
.param freq=625e6
.param period={1/freq}
.param edge={min(period/4, 400p)}
.param enable_at=5n
.param cycles=24
.csparam vdd={vdd}
.csparam period={period}
.csparam enable_at={enable_at}
.csparam cycles={cycles}

VBUF vbuf 0 {vdd}
VPRE vpre 0 {vdd}

* ring-like clock and test enable
VP1 p1src 0 PULSE(0 {vdd} {edge} {edge} {edge} {period/2-edge} {period})
RP1 p1src p1 50
VTEN tensrc 0 PULSE(0 {vdd} {enable_at} 100p 100p 1 2)
RTEN tensrc ten 50

XBUF0 p1 ck0 ten tap0 vbuf 0 clk_buffer
XFF0 ck0 0 0 0 vbuf vbuf q0 sky130_fd_sc_hd__dfxtp_1
Croute0 ck0 0 20f
Cwire_tap0 tap0 0 5f

XPRE tap0 ten ckt vpre 0 test_prescaler
XFFT ckt 0 0 0 vbuf vbuf qt sky130_fd_sc_hd__dfxtp_1
Croute_ckt ckt 0 5f

.control
save tap0 ckt i(vpre)
let tstep = period/200
let tstop = enable_at + 1n + cycles*period
tran $&tstep $&tstop

* edges counted before the enable and in the window after it
let vh = vdd/2
let n = length(time)
let later = time[1,n-1]
let ckt = v(ckt)
let tap = v(tap0)
let ckt_up = (ckt[1,n-1] gt vh)*(ckt[0,n-2] lt vh)
let tap_up = (tap[1,n-1] gt vh)*(tap[0,n-2] lt vh)
let before = ckt_up*(later lt enable_at)
let window = later gt (enable_at + 1n)
let ckt_edges_disabled = mean(before)*length(before)
let tap_edges = mean(tap_up*window)*length(window)
let ckt_edges = mean(ckt_up*window)*length(window)
let divide_ratio = 0
if ckt_edges > 0
  let divide_ratio = tap_edges/ckt_edges
end
let from = enable_at + 1n
meas tran m_high max v(ckt) from=from to=tstop
meas tran m_low min v(ckt) from=from to=tstop
meas tran m_idd avg i(vpre) from=from to=tstop
let ckt_high_pct = 100*m_high/vdd
let ckt_low_pct = 100*m_low/vdd
let idd_prescaler_ma = -m_idd*1e3
print ckt_edges_disabled tap_edges ckt_edges divide_ratio ckt_high_pct ckt_low_pct idd_prescaler_ma
.endc
.end
