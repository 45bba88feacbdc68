* charge gain of the whole chain
.include fixture.spice

.param q=100f t0=0.3u period=10u count=1 cdet=20p gain=1 pzc_code=8 peak_code=1
.param test_step=0 test_t0=1u test_hold=4u test_fall=6u test_period=14u test_count=1

.control
* half, 80% and full scale in each gain
compose charges values 100f 160f 200f 2p 3.2p 4p
compose gains values 1 1 1 0 0 0
let amplitude = vector(6)
let top = vector(6)
let index = 0
while index < 6
  let charge = charges[index]
  let level = gains[index]
  alterparam q = $&charge
  alterparam gain = $&level
  reset
  tran 5n 3u
  meas tran rest avg v(out) from=0.1u to=0.28u
  meas tran highest max v(out) from=0.3u to=2u
  let amplitude[index] = highest - rest
  let top[index] = highest
  let index = index + 1
end

let gain_high_mv_fc = 1e-12 * amplitude[0] / charges[0]
let gain_low_mv_fc = 1e-12 * amplitude[3] / charges[3]
let gain_ratio = gain_high_mv_fc / gain_low_mv_fc
let full_scale_ratio_high = amplitude[2] / (2 * amplitude[0])
let full_scale_ratio_low = amplitude[5] / (2 * amplitude[3])
let headroom_mv = 1e3 * (mean(v(vdd)) - vecmax(top))
echo "gain_high_mv_fc = $&gain_high_mv_fc"
echo "gain_low_mv_fc = $&gain_low_mv_fc"
echo "gain_ratio = $&gain_ratio"
echo "full_scale_ratio_high = $&full_scale_ratio_high"
echo "full_scale_ratio_low = $&full_scale_ratio_low"
echo "headroom_mv = $&headroom_mv"
.endc
