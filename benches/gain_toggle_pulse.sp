* false charge of a gain change after a full-scale pulse
.include ../cells/afe.spice

.param q=0 gain=1 toggle_time=100u
.param cdet=20p pzc_code=8 peak_code=1

xafe vdd 0 in test out hg pzc3 pzc2 pzc1 pzc0 peak1 peak0 afe
vdd vdd 0 {vdd}

* detector
idet 0 in pulse(0 {q/10n} 0.3u 2n 2n 8n 100u 1)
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

* cases, made before the first analysis so that they outlive every run
* charges: 200 fC is full scale in high gain and 4 pC in low gain
compose charges values 200f 200f 4p 4p
compose starts values 1 1 0 0
compose times values 0.8u 2.3u 0.8u 2.3u
let event_fc = vector(4)
let when = 0

* gain at half scale in each gain, for the conversion at the new gain
compose gains values 1 0
compose halves values 100f 2p
let volts_per_fc = vector(2)
let index = 0
while index < 2
  let level = gains[index]
  let charge = halves[index]
  alterparam q = $&charge
  alterparam gain = $&level
  alterparam toggle_time = 100u
  reset
  tran 5n 3u
  let rest = -1
  let highest = -1
  meas tran rest avg v(out) from=0.1u to=0.28u
  meas tran highest max v(out) from=0.3u to=2u
  let volts_per_fc[index] = (highest - rest) / (charge * 1e15)
  let index = index + 1
end
if vecmin(volts_per_fc) <= 0
  echo "a calibration pulse gave no output, so the run has no gain to convert with"
  let volts_per_fc = 0 * volts_per_fc + 1e-30
end

* each case against the same pulse with no gain change, on one time grid
let index = 0
while index < 4
  let charge = charges[index]
  let level = starts[index]
  let when = times[index]
  alterparam q = $&charge
  alterparam gain = $&level
  alterparam toggle_time = 100u
  reset
  tran 5n 6u
  linearize v(out)
  let reference = v(out)
  set reference_run = $curplot
  alterparam toggle_time = $&when
  reset
  tran 5n 6u
  linearize v(out)
  let difference = abs(v(out) - {$reference_run}.reference)
  let after = time ge when
  * the starting level indexes the other gain's figure
  let event_fc[index] = vecmax(difference * after) / volts_per_fc[level]
  let index = index + 1
end
let full_scale_to_low_05_fc = event_fc[0]
let full_scale_to_low_2_fc = event_fc[1]
let full_scale_to_high_05_fc = event_fc[2]
let full_scale_to_high_2_fc = event_fc[3]
echo "full_scale_to_low_05_fc = $&full_scale_to_low_05_fc"
echo "full_scale_to_low_2_fc = $&full_scale_to_low_2_fc"
echo "full_scale_to_high_05_fc = $&full_scale_to_high_05_fc"
echo "full_scale_to_high_2_fc = $&full_scale_to_high_2_fc"
.endc
