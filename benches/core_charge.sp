* charge gain and decay at pre
.include core_fixture.spice

.param q=20f t0=0.3u gain=1 cdet=1p pzc_code=8 peak_code=1

* detector
* charge q in a 10 ns pulse with 2 ns edges, centred 6 ns after t0, and a current for the ac runs
idet 0 in pulse(0 {q/10n} {t0} 2n 2n 8n 10u 1)
iac 0 in dc 0 ac 1

* high-gain cf unit, measured on its own with both plates at 0 V
vunit unit_top 0 dc 0 ac 1
xunit unit_top unit_bottom cap_cmim w=11.5u l=10.66u
vunit_bottom unit_bottom 0 dc 0

.control
* results, made before the first analysis so that they outlive it
compose charges values 20f 400f
compose gains values 1 0
let step = vector(2)
let decay = vector(2)
let unit_ff = 0
let cf_300k_ff = 0
let cf_1meg_ff = 0
let vhold_pre_pct = 0
let index = 0

* cf unit from its current, and the high-gain feedback where the shaper looks,
* from the current into in: Cf = Im(-I/v(pre))/w at 300 kHz and 1 MHz
* (lin 2 gives one point in this ngspice, so the middle point is unused)
ac lin 3 300k 1meg
let omega = 2 * pi * real(frequency)
let unit_ff = 1e15 * abs(imag(i(vunit_bottom)[2])) / omega[2]
let feedback = imag(-1 / v(pre)) / omega
let cf_300k_ff = 1e15 * feedback[0]
let cf_1meg_ff = 1e15 * feedback[2]
let vhold_pre_pct = 100 * real(v(vhold)[2] / v(pre)[2])

* step taken back to the charge's centre from two points 50 ns apart, once the loop has settled,
* so the decay during the rise costs no amplitude. the decay is the time to 1/e of that step
while index < 2
  let charge = charges[index]
  let level = gains[index]
  alterparam q = $&charge
  alterparam gain = $&level
  reset
  tran 2n 1.5u
  let rest = 0
  let first = 0
  let second = 0
  meas tran rest avg v(pre) from=0.1u to=0.29u
  meas tran first find v(pre) at=0.356u
  meas tran second find v(pre) at=0.406u
  let first_step = rest - first
  let second_step = rest - second
  let step[index] = first_step^2 / second_step
  let tail_level = rest - step[index] / exp(1)
  let crossing = 0
  meas tran crossing when v(pre)=$&tail_level rise=1
  let decay[index] = crossing - 0.306e-6
  let index = index + 1
end

let step_high_mv_fc = 1e3 * step[0] / (1e15 * charges[0])
let step_low_mv_fc = 1e3 * step[1] / (1e15 * charges[1])
let decay_high_us = 1e6 * decay[0]
let decay_low_us = 1e6 * decay[1]
let cf_high_ff = 1e15 * charges[0] / step[0]
let extra_cf_high_ff = cf_high_ff - unit_ff
echo "step_high_mv_fc = $&step_high_mv_fc"
echo "step_low_mv_fc = $&step_low_mv_fc"
echo "decay_high_us = $&decay_high_us"
echo "decay_low_us = $&decay_low_us"
echo "cf_unit_ff = $&unit_ff"
echo "cf_300k_ff = $&cf_300k_ff"
echo "cf_1meg_ff = $&cf_1meg_ff"
echo "vhold_pre_pct = $&vhold_pre_pct"
echo "cf_high_ff = $&cf_high_ff"
echo "extra_cf_high_ff = $&extra_cf_high_ff"
.endc
