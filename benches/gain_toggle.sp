* false charge and settling of a gain change at idle
.include ../cells/afe.spice

.param gain=1 toggle_time=1u
.param q=100f pulse_time=10u
.param cdet=20p pzc_code=8 peak_code=1

xafe vdd 0 in test out hg pzc3 pzc2 pzc1 pzc0 peak1 peak0 afe
vdd vdd 0 {vdd}

* detector with a half-scale pulse of the new gain long after the change
idet 0 in pulse(0 {q/10n} {pulse_time} 2n 2n 8n 100u 1)
ileak 0 in {leakage}
cdet in 0 {cdet}

* test input at rest
vtest test_source 0 0
rtest test_source test 50

* gain select, changed at toggle_time with a 2 ns edge
vhg hg_source 0 pwl(0 {gain*vdd} {toggle_time} {gain*vdd} {toggle_time+2n} {(1-gain)*vdd})
rhg hg_source hg 1k

* trim codes
.include trim_codes.spice

* load
cout out 0 2p

.control
save v(out)

* from high gain to low, then back, each with the pulse that gives the new gain
* charges are half the new gain's full scale of 4 pC or 200 fC
compose starts values 1 0
compose charges values 2p 100f
let event_fc = vector(2)
let settle_us = vector(2)
let index = 0
while index < 2
  let start = starts[index]
  let charge = charges[index]
  alterparam gain = $&start
  alterparam q = $&charge
  reset
  tran 5n 12u
  let baseline = 0
  let earlier = 1e3
  let highest = -1

  * settled baseline before the pulse, and the new gain from the pulse
  meas tran earlier avg v(out) from=8.5u to=8.95u
  meas tran baseline avg v(out) from=9.5u to=9.95u
  meas tran highest max v(out) from=10u to=12u
  let volts_per_fc = (highest - baseline) / (charge * 1e15)
  if volts_per_fc <= 0
    echo "the calibration pulse gave no output, so the run has no gain to convert with"
    let volts_per_fc = 1e-30
  end

  * largest departure after the change, and the last time out lies outside 1% of full scale
  let after = (time ge 1u) * (time le 9.95u)
  let departure = abs(v(out) - baseline)
  let event_fc[index] = vecmax(departure * after) / volts_per_fc
  let full_scale = volts_per_fc * 2 * charge * 1e15
  let band = 0.01 * full_scale
  let outside = (departure gt band) * after
  let settle_us[index] = 1e6 * (vecmax(time * outside) - 1u)
  if settle_us[index] < 0
    let settle_us[index] = 0
  end

  * a baseline that still moves by a tenth of the band in its last microsecond is no final level,
  * so the whole window is reported. a tail of up to 10 us that passes this ends within the band
  if abs(baseline - earlier) > 0.1 * band
    echo "out still drifts before the pulse, so the whole window is taken as the settling time"
    let settle_us[index] = 1e6 * (9.95u - 1u)
  end
  let index = index + 1
end

let idle_to_low_fc = event_fc[0]
let idle_to_high_fc = event_fc[1]
let settle_to_low_us = settle_us[0]
let settle_to_high_us = settle_us[1]
echo "idle_to_low_fc = $&idle_to_low_fc"
echo "idle_to_high_fc = $&idle_to_high_fc"
echo "settle_to_low_us = $&settle_to_low_us"
echo "settle_to_high_us = $&settle_to_high_us"
.endc
