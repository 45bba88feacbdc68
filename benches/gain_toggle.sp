* false charge of a gain change, at idle and after a full-scale pulse
.include ../cells/core.spice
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
* each case against the same pulse with no gain change, on one time grid
* charges: 200 fC is full scale in high gain and 4 pC in low gain
compose charges values 0 0 200f 200f 4p 4p
compose gains values 1 0 1 1 0 0
compose times values 0.8u 0.8u 0.8u 2.3u 0.8u 2.3u
* out per fC after the change, low gain after leaving high gain and the reverse
compose volts_per_fc values 0.092m 1.76m 0.092m 0.092m 1.76m 1.76m
let event_fc = vector(6)
let index = 0
while index < 6
  let charge = charges[index]
  let level = gains[index]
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
  let event_fc[index] = vecmax(difference * after) / volts_per_fc[index]
  let index = index + 1
end
let idle_to_low_fc = event_fc[0]
let idle_to_high_fc = event_fc[1]
let full_scale_to_low_05_fc = event_fc[2]
let full_scale_to_low_2_fc = event_fc[3]
let full_scale_to_high_05_fc = event_fc[4]
let full_scale_to_high_2_fc = event_fc[5]
echo "idle_to_low_fc = $&idle_to_low_fc"
echo "idle_to_high_fc = $&idle_to_high_fc"
echo "full_scale_to_low_05_fc = $&full_scale_to_low_05_fc"
echo "full_scale_to_low_2_fc = $&full_scale_to_low_2_fc"
echo "full_scale_to_high_05_fc = $&full_scale_to_high_05_fc"
echo "full_scale_to_high_2_fc = $&full_scale_to_high_2_fc"
.endc
