* idle supply power
.include fixture.spice

.param q=0 t0=1u period=10u count=1 cdet=20p gain=1 pzc=8 peak=1

.control
* taken from a transient, because an operating point that fails to converge silently falls back to one
tran 10n 20u
meas tran supply_current avg i(vdd) from=15u to=20u
let power_mw = -1e3 * supply_current * mean(v(vdd))
echo "power_mw = $&power_mw"
.endc
