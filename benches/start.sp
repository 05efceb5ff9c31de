diaring start-up from EN rising, from a supply ramp with EN high, and from EN rising after a ramp with EN low
.include diaring_fixture.spice
.param band0=0 band1=0 band2=1 vtune=0.9
.save v(vdd) v(en) v(ck0) v(ck90)

* The loop filter holds its charge through a supply ramp. An operating point with VTUNE driven and VDD at 0 V is
* outside the pins' ratings, and there the mux's pmos junctions clamped VTUNE to 0.64 V at ss_cold.
.ic v(vtune)={vtune}

.control
set wr_singlescale
set wr_vecnames
tran 25p 100n
wrdata start_en.txt v(vdd) v(en) v(ck0) v(ck90)
destroy all

* supply ramp of 10 ns with EN following it
alterparam supply0 = 0
alterparam tramp = 10n
alterparam ten = 9.9n
alterparam en1 = 0.99
reset
tran 25p 110n
wrdata start_ramp.txt v(vdd) v(en) v(ck0) v(ck90)
destroy all

* the same ramp with EN low, EN rising 20 ns after it
alterparam en1 = 0
alterparam ten = 30n
reset
tran 25p 130n
wrdata start_ramp_en.txt v(vdd) v(en) v(ck0) v(ck90)
.endc
