* diaring_vco: analog top, hierarchy only
.include tune_mux.spice
.include vtoi.spice
.include ring_core.spice
.include clk_buffer.spice
.include test_prescaler.spice

.subckt diaring_vco VTUNE VTEST TEST_EN EN IBIAS BAND0 BAND1 BAND2 CK0 CK90 CK180 CK270 CKT VDD VSS

* tuning path
xmux VTUNE VTEST TEST_EN EN VCTRL VDD VSS tune_mux
xvtoi VCTRL IBIAS EN VBP VBN VDD VSS vtoi

* ring and bank
xcore P1 P2 P3 P4 N1 N2 N3 N4 VBP VBN EN BAND0 BAND1 BAND2 VDD VSS ring_core

* output buffers, only CK0's tap enabled
xbuf0 P1 CK0 TEST_EN TAP0 VDD VSS clk_buffer
xbuf90 P3 CK90 VSS TAP90 VDD VSS clk_buffer
xbuf180 N1 CK180 VSS TAP180 VDD VSS clk_buffer
xbuf270 N3 CK270 VSS TAP270 VDD VSS clk_buffer

* test prescaler
xpre TAP0 TEST_EN EN CKT VDD VSS test_prescaler

* estimated wire loads
Cwire_vctrl VCTRL VSS 5f
Cwire_vbp VBP VSS 10f
Cwire_vbn VBN VSS 10f
Cwire_tap0 TAP0 VSS 5f
.ends
