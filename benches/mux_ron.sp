tune_mux on resistance of each path, the extracted mux alone
.include ../circuits/tune_mux.spice

* supply
Vdd vdd 0 {vdd}

* one mux per path, both inputs at the swept level and the select held low (loop path) or high (tester path)
* A 1 uA test current leaves VCTRL, which also carries its wire.
Vron ron_in 0 0.9
Vron_high ron_high 0 {vdd}
xron_tune ron_in ron_in 0 vdd ron_tune vdd 0 tune_mux
xron_test ron_in ron_in ron_high vdd ron_test vdd 0 tune_mux
Cwire_tune ron_tune 0 5f
Cwire_test ron_test 0 5f
Iron_tune ron_tune 0 1u
Iron_test ron_test 0 1u

.control
dc vron 0.7 1.1 0.005
let ron_tune = (v(ron_in) - v(ron_tune))/1u
let ron_test = (v(ron_in) - v(ron_test))/1u
meas dc ron_tune_max max ron_tune
meas dc ron_test_max max ron_test
let ron_tune_kohm = ron_tune_max/1000
let ron_test_kohm = ron_test_max/1000
let ron_max_kohm = max(ron_tune_max, ron_test_max)/1000
print ron_tune_kohm ron_test_kohm ron_max_kohm
.endc
.end
