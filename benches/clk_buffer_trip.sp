clk_buffer: trip point of the first inverter
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/clk_buffer.spice

.param vdd=1.8
.csparam vdd={vdd}

VBUF vbuf 0 {vdd}
VIN insrc 0 0
RIN insrc in 50
VTEN ten 0 0
XBUF in ck ten tap vbuf 0 clk_buffer
XFF ck 0 0 0 vbuf vbuf q sky130_fd_sc_hd__dfxtp_1
Croute ck 0 20f

.control
save in xbuf.stage1
dc vin 0 $&vdd 1m
meas dc m_trip when v(xbuf.stage1)=v(in)
let trip_mv = m_trip*1e3
print trip_mv
.endc
.end
