* recovery from a charge of ten times full scale in each gain
.include fixture.spice

.param q=0 t0=0.3u period=100u count=1 cdet=20p gain=1
.param test_step=0 test_t0=100u test_hold=1u test_fall=1u test_period=200u test_count=1
.param probe_q=0 probe_delay=5u window=40u

* trim codes picked at each corner
* these are the codes that the trim of the CI run of commit b70474d picked. the deck knows the corner
* only by its supply and leakage, so any other corner gets code -1 and stops the run
.param at_typical={abs(vdd-3.3) < 1e-3 && abs(leakage-1e-9) < 1e-12}
.param at_slow={abs(vdd-3.0) < 1e-3 && abs(leakage-1e-10) < 1e-13}
.param at_fast={abs(vdd-3.6) < 1e-3 && abs(leakage-2e-8) < 1e-11}
.param pzc_code={at_typical ? 5 : at_slow ? 6 : at_fast ? 4 : -1}
.param peak_code={at_typical ? 1 : at_slow ? 0 : at_fast ? 2 : -1}

* half-scale probe on the detector, shaped as the fixture's pulse
iprobe 0 in pulse(0 {probe_q/10n} {t0+probe_delay} 2n 2n 8n 100u 1)

.csparam charge_time={t0}
.csparam overload_window={window}
.csparam pzc_setting={pzc_code}
.csparam peak_setting={peak_code}

.control
save v(out) v(in) v(xafe.pre) v(xafe.xcore.xpreamp_xamp_drive)

if pzc_setting < 0 or peak_setting < 0
  echo "error: no trim codes are known for this corner's supply and leakage"
  quit 1
end

* cases, made before the first analysis so that they outlive every run
* full scale is 200 fC in high gain and 4 pC in low gain
compose gains values 1 0
compose overloads values 2p 40p
compose halves values 100f 2p
* the probe a few microseconds after the overload, and again once out has settled at every corner
compose delays values 5u 30u
let alone_mv = vector(2)
let recovery_us = vector(2)
let recovered = vector(2)
let pre_lowest = vector(2)
let drive_lowest = vector(2)
let in_highest = vector(2)
let reading_error = vector(4)
let probe_error = vector(4)
let failures = 0
let delay = 0
let case = 0

let rest_to = charge_time - 20n
let long_stop = charge_time + overload_window
let index = 0
while index < 2
  let level = gains[index]
  let overload = overloads[index]
  let half = halves[index]
  alterparam gain = $&level

  * probe alone, at the first delay
  let delay = delays[0]
  let probe_from = charge_time + delay
  let probe_to = probe_from + 1.5u
  let short_stop = probe_from + 1.7u
  alterparam q = 0
  alterparam probe_q = $&half
  alterparam probe_delay = $&delay
  reset
  tran 5n $&short_stop
  let rest = 1e3
  let highest = -1e3
  meas tran rest avg v(out) from=0.1u to=$&rest_to
  meas tran highest max v(out) from=$&probe_from to=$&probe_to
  if rest > 100 or highest < -100
    echo "error: a measure of the probe alone failed in gain $&level"
    let failures = failures + 1
  end
  let alone_mv[index] = 1e3 * (highest - rest)

  * overload alone, over the whole window
  * the band is 1% of full scale, taken as twice the probe's amplitude
  alterparam q = $&overload
  alterparam probe_q = 0
  reset
  tran 5n $&long_stop
  let alone = alone_mv[index] / 1e3
  let rest = 1e3
  meas tran rest avg v(out) from=0.1u to=$&rest_to
  if rest > 100
    echo "error: no rest level of out before the overload in gain $&level"
    let failures = failures + 1
  end
  let band = 0.01 * 2 * alone
  let outside = (abs(v(out) - rest) gt band) * (time ge charge_time)
  let recovery_us[index] = 1e6 * (vecmax(time * outside) - charge_time)
  let recovered[index] = 1 - outside[length(outside) - 1]
  if recovered[index] < 1
    echo "out is still outside the band at the end of the window in gain $&level, so the recovery is at least the window"
  end
  let pre_lowest[index] = vecmin(v(xafe.pre))
  let drive_lowest[index] = vecmin(v(xafe.xcore.xpreamp_xamp_drive))
  let in_highest[index] = vecmax(v(in))
  linearize v(out)
  let overload_out = v(out)
  set overload_run = $curplot

  * overload and probe at each delay
  * the probe's reading is its peak over the rest level, and its own pulse is the run less the overload alone
  let case = 0
  while case < 2
    let delay = delays[case]
    let probe_from = charge_time + delay
    let probe_to = probe_from + 1.5u
    let short_stop = probe_from + 1.7u
    alterparam probe_q = $&half
    alterparam probe_delay = $&delay
    reset
    tran 5n $&short_stop
    let alone = alone_mv[index] / 1e3
    let rest = 1e3
    let highest = -1e3
    meas tran rest avg v(out) from=0.1u to=$&rest_to
    meas tran highest max v(out) from=$&probe_from to=$&probe_to
    if rest > 100 or highest < -100
      echo "error: a measure of the probe after the overload failed in gain $&level"
      let failures = failures + 1
    end
    let reading_error[2 * index + case] = 100 * (highest - rest - alone) / alone
    linearize v(out)
    let last = length(v(out)) - 1
    let own = v(out) - {$overload_run}.overload_out[0,$&last]
    let in_window = (time ge probe_from) * (time le probe_to)
    let probe_error[2 * index + case] = 100 * (vecmax(own * in_window) - 1e-3 * alone_mv[index]) / (1e-3 * alone_mv[index])
    let case = case + 1
  end
  let index = index + 1
end

if failures > 0
  echo "error: $&failures measures failed, so no figure is printed"
  quit 1
end

let pzc_code = pzc_setting
let peak_code = peak_setting
echo "pzc_code = $&pzc_code"
echo "peak_code = $&peak_code"
let probe_alone_high_mv = alone_mv[0]
let probe_alone_low_mv = alone_mv[1]
let recovery_high_us = recovery_us[0]
let recovery_low_us = recovery_us[1]
let recovered_high = recovered[0]
let recovered_low = recovered[1]
let pre_lowest_high_v = pre_lowest[0]
let pre_lowest_low_v = pre_lowest[1]
let drive_lowest_high_v = drive_lowest[0]
let drive_lowest_low_v = drive_lowest[1]
let in_highest_high_v = in_highest[0]
let in_highest_low_v = in_highest[1]
let reading_error_high_5us_pct = reading_error[0]
let reading_error_high_30us_pct = reading_error[1]
let reading_error_low_5us_pct = reading_error[2]
let reading_error_low_30us_pct = reading_error[3]
let probe_error_high_5us_pct = probe_error[0]
let probe_error_high_30us_pct = probe_error[1]
let probe_error_low_5us_pct = probe_error[2]
let probe_error_low_30us_pct = probe_error[3]
echo "probe_alone_high_mv = $&probe_alone_high_mv"
echo "probe_alone_low_mv = $&probe_alone_low_mv"
echo "recovery_high_us = $&recovery_high_us"
echo "recovery_low_us = $&recovery_low_us"
echo "recovered_high = $&recovered_high"
echo "recovered_low = $&recovered_low"
echo "pre_lowest_high_v = $&pre_lowest_high_v"
echo "pre_lowest_low_v = $&pre_lowest_low_v"
echo "drive_lowest_high_v = $&drive_lowest_high_v"
echo "drive_lowest_low_v = $&drive_lowest_low_v"
echo "in_highest_high_v = $&in_highest_high_v"
echo "in_highest_low_v = $&in_highest_low_v"
echo "reading_error_high_5us_pct = $&reading_error_high_5us_pct"
echo "reading_error_high_30us_pct = $&reading_error_high_30us_pct"
echo "reading_error_low_5us_pct = $&reading_error_low_5us_pct"
echo "reading_error_low_30us_pct = $&reading_error_low_30us_pct"
echo "probe_error_high_5us_pct = $&probe_error_high_5us_pct"
echo "probe_error_high_30us_pct = $&probe_error_high_30us_pct"
echo "probe_error_low_5us_pct = $&probe_error_low_5us_pct"
echo "probe_error_low_30us_pct = $&probe_error_low_30us_pct"
.endc
