* idle supply power
.include fixture.spice

.param q=0 t0=1u period=10u count=1 cdet=20p gain=1 pzc_code=8 peak_code=1
.param test_step=0 test_t0=1u test_hold=4u test_fall=6u test_period=14u test_count=1

.control
* taken from a transient, because an operating point that fails to converge silently falls back to one
tran 50n 20u
meas tran supply_current avg i(vdd) from=15u to=20u
let power_mw = -1e3 * supply_current * mean(v(vdd))
echo "power_mw = $&power_mw"
.endc
