* noise shares of the front end's devices and its input capacitance
.include fixture.spice

* klu breaks the noise analysis
.option sparse

.param q=100f t0=0.3u period=10u count=1 cdet=20p gain=1 pzc_code=8 peak_code=1
.param test_step=0 test_t0=1u test_hold=4u test_fall=6u test_period=14u test_count=1

.control
* results, made before the first analysis so that they outlive it
compose detectors values 10p 20p 30p
let input_enc = vector(3)
let shares = vector(21)
let index = 0

* contributions at 20 pF, high gain
* noise2 integrates some devices' densities wrongly (the shaper follower reads 30 mV), so the
* densities of noise1, whose squares add up to the total, are integrated here instead
noise v(out) idet dec 20 1k 1g 1
strcmp other_plot $curplot noise2
if $other_plot ne 0
  echo "the contribution run did not make the first noise plots"
  quit 1
end
setplot noise1
* every power below is a square, so its running integral ends at its largest value
let cumulative = integ(onoise_spectrum^2)
let total = cumulative[length(cumulative) - 1]
if total <= 0
  echo "the contribution run gave no output noise"
  quit 1
end

* preamp input
let power = onoise_n.xafe.xcore.xpreamp.xamp.xm1.nsg13_hv_pmos^2
let shares[0] = 100 * vecmax(integ(power)) / total

* input cascode
let power = onoise_n.xafe.xcore.xpreamp.xamp.xm2.nsg13_hv_pmos^2
let shares[1] = 100 * vecmax(integ(power)) / total

* fold sink
let power = onoise_n.xafe.xcore.xpreamp.xamp.xm3.nsg13_hv_nmos^2
let shares[2] = 100 * vecmax(integ(power)) / total

* fold cascode
let power = onoise_n.xafe.xcore.xpreamp.xamp.xm4.nsg13_hv_nmos^2
let shares[3] = 100 * vecmax(integ(power)) / total

* load
let power = onoise_n.xafe.xcore.xpreamp.xamp.xm5.nsg13_hv_pmos^2
let shares[4] = 100 * vecmax(integ(power)) / total

* load cascode
let power = onoise_n.xafe.xcore.xpreamp.xamp.xm6.nsg13_hv_pmos^2
let shares[5] = 100 * vecmax(integ(power)) / total

* follower and its source
let power = 0 * frequency
foreach device xm7.nsg13_hv_pmos xm8.nsg13_hv_pmos
  let power = power + onoise_n.xafe.xcore.xpreamp.xamp.{$device}^2
end
let shares[6] = 100 * vecmax(integ(power)) / total

* preamp local references
let power = 0 * frequency
foreach device xr1.nr1 xr3.nr1 xr5.nr1 xmb1.nsg13_hv_nmos xmb2.nsg13_hv_pmos xmb3.nsg13_hv_nmos xmb4.nsg13_hv_pmos xmb5.nsg13_hv_nmos
  let power = power + onoise_n.xafe.xcore.xpreamp.xamp.{$device}^2
end
let shares[7] = 100 * vecmax(integ(power)) / total

* sink and load gate filters
let power = 0 * frequency
foreach device xr2.nr1 xr6.nr1 xr4.nr1 xr7.nr1
  let power = power + onoise_n.xafe.xcore.xpreamp.xamp.{$device}^2
end
let shares[8] = 100 * vecmax(integ(power)) / total

* high-gain slice with its closed switches
let power = 0 * frequency
foreach device xrf.xm1.nsg13_hv_pmos xrf.xm2.nsg13_hv_pmos xrf.xm3.nsg13_hv_pmos xrf.xm4.nsg13_hv_pmos xrf.xm5.nsg13_hv_pmos xrf.xr1.nr1 xm1.nsg13_hv_nmos xm2.nsg13_hv_pmos xm3.nsg13_hv_nmos xm4.nsg13_hv_pmos xm5.nsg13_hv_nmos xm6.nsg13_hv_pmos
  let power = power + onoise_n.xafe.xcore.xpreamp.xfeedback.xslice1.{$device}^2
end
let shares[9] = 100 * vecmax(integ(power)) / total

* unused units, slices 2 to 20
let power = 0 * frequency
let slice = 2
while slice <= 20
  foreach device xm1.nsg13_hv_pmos xm2.nsg13_hv_pmos xm3.nsg13_hv_pmos xm4.nsg13_hv_pmos xm5.nsg13_hv_pmos xr1.nr1
    let power = power + onoise_n.xafe.xcore.xpreamp.xfeedback.xslice{$&slice}.xrf.{$device}^2
  end
  let slice = slice + 1
end
let shares[10] = 100 * vecmax(integ(power)) / total

* switches of the unused slices
let power = 0 * frequency
let slice = 2
while slice <= 20
  foreach device xm1.nsg13_hv_nmos xm2.nsg13_hv_pmos xm3.nsg13_hv_nmos xm4.nsg13_hv_pmos xm5.nsg13_hv_nmos xm6.nsg13_hv_pmos
    let power = power + onoise_n.xafe.xcore.xpreamp.xfeedback.xslice{$&slice}.{$device}^2
  end
  let slice = slice + 1
end
let shares[11] = 100 * vecmax(integ(power)) / total

* held-plate line, hold buffer and filter
let power = 0 * frequency
foreach device xm54.nsg13_hv_nmos xm55.nsg13_hv_nmos xm56.nsg13_hv_nmos xm57.nsg13_hv_pmos xm58.nsg13_hv_pmos xr2.nr1 xr3.nr1
  let power = power + onoise_n.xafe.xfbbias.{$device}^2
end
let shares[12] = 100 * vecmax(integ(power)) / total

* well line, in-level replica, buffer and current return
let power = 0 * frequency
foreach device xm2.nsg13_hv_pmos xm3.nsg13_hv_nmos xm4.nsg13_hv_nmos xm5.nsg13_hv_nmos xm6.nsg13_hv_nmos xm7.nsg13_hv_pmos xm8.nsg13_hv_pmos xm10.nsg13_hv_pmos xm24.nsg13_hv_nmos xm25.nsg13_hv_pmos
  let power = power + onoise_n.xafe.xfbbias.{$device}^2
end
let shares[13] = 100 * vecmax(integ(power)) / total

* gate line, rf replica and line buffer
let power = 0 * frequency
foreach device xm9.nsg13_hv_nmos xm11.nsg13_hv_nmos xm12.nsg13_hv_pmos xm13.nsg13_hv_pmos xm14.nsg13_hv_pmos xm15.nsg13_hv_pmos xm16.nsg13_hv_nmos xm17.nsg13_hv_nmos
  let power = power + onoise_n.xafe.xfbbias.{$device}^2
end
let unit = 1
while unit <= 4
  foreach device xm1.nsg13_hv_pmos xm2.nsg13_hv_pmos xm3.nsg13_hv_pmos xm4.nsg13_hv_pmos xm5.nsg13_hv_pmos xr1.nr1
    let power = power + onoise_n.xafe.xfbbias.xrep{$&unit}.{$device}^2
  end
  let unit = unit + 1
end
let shares[14] = 100 * vecmax(integ(power)) / total

* offset line, buffer and resistor
let power = 0 * frequency
foreach device xm18.nsg13_hv_pmos xm19.nsg13_hv_pmos xm20.nsg13_hv_pmos xm21.nsg13_hv_nmos xm22.nsg13_hv_nmos xm23.nsg13_hv_nmos xr1.nr1
  let power = power + onoise_n.xafe.xfbbias.{$device}^2
end
let shares[15] = 100 * vecmax(integ(power)) / total

* rp units
let power = 0 * frequency
let unit = 1
while unit <= 10
  foreach device xm1.nsg13_hv_pmos xm2.nsg13_hv_pmos xm3.nsg13_hv_pmos xm4.nsg13_hv_pmos xm5.nsg13_hv_pmos xr1.nr1
    let power = power + onoise_n.xafe.xcore.xpzc.xrp{$&unit}.{$device}^2
  end
  let unit = unit + 1
end
let shares[16] = 100 * vecmax(integ(power)) / total

* bias generator
let power = 0 * frequency
foreach device xm1.nsg13_hv_nmos xm2.nsg13_hv_nmos xr1.nr1 xm3.nsg13_hv_pmos xm4.nsg13_hv_pmos xm6.nsg13_hv_pmos xm7.nsg13_hv_pmos xm8.nsg13_hv_pmos xm9.nsg13_hv_pmos xm10.nsg13_hv_pmos xm11.nsg13_hv_pmos xm12.nsg13_hv_pmos xm13.nsg13_hv_pmos xm14.nsg13_hv_pmos xm15.nsg13_hv_pmos xm16.nsg13_hv_pmos xm17.nsg13_hv_pmos xm18.nsg13_hv_pmos xm19.nsg13_hv_pmos xm5.nsg13_hv_nmos xm20.nsg13_hv_nmos xm21.nsg13_hv_nmos
  let power = power + onoise_n.xafe.xbias.{$device}^2
end
let shares[17] = 100 * vecmax(integ(power)) / total

* shaper input
let power = onoise_n.xafe.xshaper.xmin.nsg13_hv_pmos^2
let shares[18] = 100 * vecmax(integ(power)) / total

* rs and ri with their tap switches
let power = 0 * frequency
let segment = 1
while segment <= 14
  if segment <= 7
    let power = power + onoise_n.xafe.xshaper.xrs{$&segment}.nr1^2
  end
  if segment <= 8
    let power = power + onoise_n.xafe.xshaper.xms{$&segment}.nsg13_hv_pmos^2
    let power = power + onoise_n.xafe.xshaper.xmr{$&segment}.nsg13_hv_pmos^2
  end
  let power = power + onoise_n.xafe.xshaper.xri{$&segment}.nr1^2
  let segment = segment + 1
end
let shares[19] = 100 * vecmax(integ(power)) / total

* shaper bias, fold, follower and baseline
let power = 0 * frequency
foreach device xmn1.nsg13_hv_nmos xmn2.nsg13_hv_nmos xmn3.nsg13_hv_nmos xmp1.nsg13_hv_pmos xmp2.nsg13_hv_pmos xmsink.nsg13_hv_nmos xmcas.nsg13_hv_nmos xmload.nsg13_hv_pmos xmf.nsg13_hv_pmos xmfs.nsg13_hv_pmos
  let power = power + onoise_n.xafe.xshaper.{$device}^2
end
let shares[20] = 100 * vecmax(integ(power)) / total

* a kit whose rppd makes no noise in .noise would leave every resistor share at zero
if shares[19] <= 0
  echo "the shaper resistors made no noise"
  quit 1
end

* shares of the squared enc, the rest being every device not listed
let listed = 0
let group = 0
foreach name input input_cascode fold_sink fold_cascode load load_cascode follower preamp_bias bias_filters rf_high rf_unused unused_switches vhold vwell vgf vgp pzc bias shaper_input shaper_rs_ri shaper_other
  let share = shares[group]
  echo "noise_share_{$name}_pct = $&share"
  let listed = listed + share
  let group = group + 1
end
let noise_share_rest_pct = 100 - listed
echo "noise_share_rest_pct = $&noise_share_rest_pct"

* the input device's part at three detector capacitances, each with its own gain for a known charge
while index < 3
  let detector = detectors[index]
  alterparam cdet = $&detector
  reset
  tran 5n 3u
  let rest = 0
  let highest = -1
  meas tran rest avg v(out) from=0.1u to=0.28u
  meas tran highest max v(out) from=0.3u to=2u
  let volts_per_fc = (highest - rest) / 100
  set volts_per_fc = "$&volts_per_fc"
  if $volts_per_fc <= 0
    echo "the pulse gave no output at cdet $&detector"
    quit 1
  end
  noise v(out) idet dec 20 1k 1g 1
  setplot previous
  let cumulative = integ(onoise_n.xafe.xcore.xpreamp.xamp.xm1.nsg13_hv_pmos^2)
  let input_enc[index] = sqrt(cumulative[length(cumulative) - 1]) / $volts_per_fc
  let index = index + 1
end

* the input device's enc is its noise voltage times cdet + cin, a line in cdet (in pF)
* a parabola through the total enc would take in the cross terms of noise that reaches out by several paths
let input_slope = (input_enc[2] - input_enc[0]) / 20
let input_capacitance_pf = mean(input_enc) / input_slope - 20
echo "input_capacitance_pf = $&input_capacitance_pf"
.endc
