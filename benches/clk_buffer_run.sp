clk_buffer: four loaded buffers driven like the ring nodes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/clk_buffer.spice
.include circuits/test_prescaler.spice

.param vdd=1.8
.param freq=625e6
.param period={1/freq}
.param edge={period/4}
.csparam vdd={vdd}
.csparam period={period}

* supplies kept apart so that the buffers' own current is seen
VBUF vbuf 0 {vdd}
VLOAD vload 0 {vdd}

* ring-like phases, edge at a quarter period
VP1 p1src 0 PULSE(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
VP3 p3src 0 PULSE(0 {vdd} {period+period/4} {edge} {edge} {period/2-edge} {period})
VN1 n1src 0 PULSE(0 {vdd} {period+period/2} {edge} {edge} {period/2-edge} {period})
VN3 n3src 0 PULSE(0 {vdd} {period+3*period/4} {edge} {edge} {period/2-edge} {period})
RP1 p1src p1 50
RP3 p3src p3 50
RN1 n1src n1 50
RN3 n3src n3 50

* test enable held high so that the tap and prescaler run
VTEN tensrc 0 {vdd}
RTEN tensrc ten 50

XBUF0 p1 ck0 ten tap0 vbuf 0 clk_buffer
XBUF90 p3 ck90 0 tap90 vbuf 0 clk_buffer
XBUF180 n1 ck180 0 tap180 vbuf 0 clk_buffer
XBUF270 n3 ck270 0 tap270 vbuf 0 clk_buffer

* sampling flops and route
XFF0 ck0 0 0 0 vload vload q0 sky130_fd_sc_hd__dfxtp_1
XFF90 ck90 0 0 0 vload vload q90 sky130_fd_sc_hd__dfxtp_1
XFF180 ck180 0 0 0 vload vload q180 sky130_fd_sc_hd__dfxtp_1
XFF270 ck270 0 0 0 vload vload q270 sky130_fd_sc_hd__dfxtp_1
Croute0 ck0 0 20f
Croute90 ck90 0 20f
Croute180 ck180 0 20f
Croute270 ck270 0 20f
Cwire_tap0 tap0 0 5f
Cwire_tap90 tap90 0 5f
Cwire_tap180 tap180 0 5f
Cwire_tap270 tap270 0 5f
XPRE tap0 ten ckt vload 0 test_prescaler
XFFT ckt 0 0 0 vload vload qt sky130_fd_sc_hd__dfxtp_1

.control
save p1 p3 ck0 ck90 i(vbuf) i(vp1) i(vp3)

* 625 MHz
tran 2p 20n
let vh = vdd/2
let vlo = 0.1*vdd
let vhi = 0.9*vdd
meas tran m_from when v(p1)=vh rise=6
let tstart = m_from
let tstop = tstart + 8*period
meas tran m_delay_rise trig v(p1) val=vh fall=6 targ v(ck0) val=vh rise=6
meas tran m_delay_fall trig v(p1) val=vh rise=6 targ v(ck0) val=vh fall=6
meas tran m_delay_rise_off trig v(p3) val=vh fall=6 targ v(ck90) val=vh rise=6
meas tran m_delay_fall_off trig v(p3) val=vh rise=6 targ v(ck90) val=vh fall=6
meas tran m_rise trig v(ck0) val=vlo rise=6 targ v(ck0) val=vhi rise=6
meas tran m_fall trig v(ck0) val=vhi fall=6 targ v(ck0) val=vlo fall=6
meas tran m_idd avg i(vbuf) from=tstart to=tstop
meas tran m_qin_on integ i(vp1) from='tstart-period/8' to='tstart+period/8'
meas tran m_qin_off integ i(vp3) from='tstart+period/8' to='tstart+3*period/8'
let delay_rise_ps = m_delay_rise*1e12
let delay_fall_ps = m_delay_fall*1e12
let tap_skew_ps = (m_delay_rise - m_delay_rise_off)*1e12
let out_rise_ps = m_rise*1e12
let out_fall_ps = m_fall*1e12
let idd_buffers_ma = -m_idd*1e3
let input_cap_ff = -m_qin_on/vdd*1e15
let input_charge_ratio = m_qin_on/m_qin_off
print delay_rise_ps delay_fall_ps tap_skew_ps out_rise_ps out_fall_ps idd_buffers_ma input_cap_ff input_charge_ratio

* 1.6 GHz
alterparam freq=1.6e9
reset
tran 1p 8n
let vh = vdd/2
let vlo = 0.1*vdd
let vhi = 0.9*vdd
meas tran m_rise_fast trig v(ck0) val=vlo rise=6 targ v(ck0) val=vhi rise=6
meas tran m_fall_fast trig v(ck0) val=vhi fall=6 targ v(ck0) val=vlo fall=6
meas tran m_up_fast when v(ck0)=vh rise=6
meas tran m_down_fast when v(ck0)=vh fall=6
meas tran m_high_fast find v(ck0) at='m_up_fast+period/4'
meas tran m_low_fast find v(ck0) at='m_down_fast+period/4'
let out_rise_1g6_ps = m_rise_fast*1e12
let out_fall_1g6_ps = m_fall_fast*1e12
let high_1g6_pct = 100*m_high_fast/vdd
let low_1g6_pct = 100*m_low_fast/vdd
print out_rise_1g6_ps out_fall_1g6_ps high_1g6_pct low_1g6_pct
.endc
.end
