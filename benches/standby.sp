diaring supply current and clock levels with EN held low, with TEST_EN low and with TEST_EN high
.include diaring_fixture.spice
.param band0=0 band1=0 band2=1 vtune=0.9 ten=1u
.save v(vdd) i(vsupply) v(ck0) v(ck90) v(ck180) v(ck270) v(ckt)

.control
* the operating point alone can hide a latch that never settled, so the current is read late in a transient
tran 100p 200n
meas tran idd_idle avg i(vsupply) from=100n to=200n
meas tran ck0_end find v(ck0) at=200n
meas tran ck90_end find v(ck90) at=200n
meas tran ck180_end find v(ck180) at=200n
meas tran ck270_end find v(ck270) at=200n
meas tran ckt_end find v(ckt) at=200n
meas tran vdd_end find v(vdd) at=200n
let ck0_level = ck0_end/vdd_end
let ck90_level = ck90_end/vdd_end
let ck180_level = ck180_end/vdd_end
let ck270_level = ck270_end/vdd_end
let ckt_level = ckt_end/vdd_end
let idle_ua = -idd_idle*1e6
print idle_ua ck0_level ck90_level ck180_level ck270_level ckt_level
set idle = "$&idle_ua"
set vdd_end = "$&vdd_end"
destroy all

* a tester that raises TEST_EN on a powered-down VCO
alterparam test = 1
reset
tran 100p 200n
meas tran idd_test avg i(vsupply) from=100n to=200n
meas tran ckt_test_end find v(ckt) at=200n
let test_ua = -idd_test*1e6
let ckt_test_level = ckt_test_end/$vdd_end
let idle_ua = $idle
let standby_ua = max(idle_ua, test_ua)
print test_ua ckt_test_level standby_ua
.endc
.end
