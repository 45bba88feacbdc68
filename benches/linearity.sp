* integral nonlinearity in low gain
.include fixture.spice

.param q=2p t0=0.3u period=10u count=1 cdet=20p gain=0 pzc_code=8 peak_code=1
.param test_step=0 test_t0=1u test_hold=4u test_fall=6u test_period=14u test_count=1

.control
* ten charges from 0.2 to 4 pC
let points = 10
let charges = 0.2e-12 + (3.8e-12 / 9) * vector(10)
let amplitude = vector(10)
let lowest_x = vector(10)
let lowest_drive = vector(10)
let index = 0
while index < points
  let charge = charges[index]
  alterparam q = $&charge
  reset
  tran 5n 3u
  meas tran rest avg v(out) from=0.1u to=0.28u
  meas tran highest max v(out) from=0.3u to=2u
  meas tran x_rest avg v(xafe.x) from=0.1u to=0.28u
  meas tran x_lowest min v(xafe.x) from=0.3u to=2u
  meas tran drive_lowest min v(xafe.xcore.xpreamp_xamp_drive) from=0.3u to=2u
  let amplitude[index] = highest - rest
  let lowest_x[index] = x_rest - x_lowest
  let lowest_drive[index] = drive_lowest
  let index = index + 1
end

* least-squares line and the largest residual, in percent of full scale
let mean_charge = mean(charges)
let mean_amplitude = mean(amplitude)
let slope = mean((charges - mean_charge) * (amplitude - mean_amplitude)) / mean((charges - mean_charge) * (charges - mean_charge))
let offset = mean_amplitude - slope * mean_charge
let residual = amplitude - (offset + slope * charges)
let full_scale = offset + slope * 4e-12
let inl_pct = 100 * vecmax(abs(residual)) / full_scale
let x_step_mv = 1e3 * vecmax(lowest_x)
let full_scale_mv = 1e3 * full_scale
echo "inl_pct = $&inl_pct"
echo "full_scale_mv = $&full_scale_mv"
echo "x_step_mv = $&x_step_mv"
let drive_lowest_v = vecmin(lowest_drive)
echo "drive_lowest_v = $&drive_lowest_v"

* each charge and its residual, for the datasheet
let index = 0
while index < points
  let charge_pc = 1e12 * charges[index]
  let residual_pct = 100 * residual[index] / full_scale
  set number = "$&index"
  echo "inl_charge_{$number}_pc = $&charge_pc"
  echo "inl_residual_{$number}_pct = $&residual_pct"
  let index = index + 1
end
.endc
