* loop gains of the charge amplifier and the shaper
* the blocks are wired as in the front end, with a tian probe in each loop: a 0 V source
* in series and a 0 A source at its driving side, which leave the operating point as it is

.param gain=1 pzc_code=8 peak_code=1
.param vp_pre=0 ip_pre=0 vp_sh=0 ip_sh=0 i_in=0

vdd vdd 0 {vdd}

* references
xbias vdd 0 ibias_pre ibias_fb ibias_sh bias
xfbbias vdd 0 ibias_fb vwell vhold vgf vgp pzc3 pzc2 pzc1 pzc0
+ vwell hold_out hold_out vgf offset_sense offset_sense fbbias

* charge amplifier and pole-zero cancellation, opened between the follower and the feedback network
xcore vdd 0 ibias_pre in amp_out pre x hg vwell vhold vgf vgp core
vprobe_pre pre amp_out dc 0 ac {vp_pre}
iprobe_pre 0 amp_out dc 0 ac {ip_pre}

* shaper, opened between the summing node and the input gate
xshaper vdd 0 ibias_sh x out peak1 peak0 sum gate shaper
vprobe_sh gate sum dc 0 ac {vp_sh}
iprobe_sh 0 sum dc 0 ac {ip_sh}

* detector, test capacitor and load
cdet in 0 {cdet}
ileak 0 in {leakage}
iin 0 in dc 0 ac {i_in}
xctest test in cap_cmim w=25.8u l=25.8u
rtest test 0 50
cout out 0 2p
xcw8 in 0 cparasitic c=60f
xcw9 x 0 cparasitic c=30f

* digital inputs
vhg hg_source 0 {gain*vdd}
rhg hg_source hg 1k
.include trim_codes.spice
.include tian.spice

.control
* charge amplifier in each gain
* the low-gain loop gain at 10 Hz is the open-loop gain, because rf returns to in, which has no other dc path
foreach level 1 0
  alterparam gain = $level
  alterparam vp_pre = 1
  alterparam ip_pre = 0
  alterparam i_in = 0
  reset
  ac dec 20 10 2g
  let v1 = v(amp_out)
  let i1 = i(vprobe_pre)
  set voltage_run = $curplot
  alterparam vp_pre = 0
  alterparam ip_pre = 1
  reset
  ac dec 20 10 2g
  let v2 = v(amp_out)
  let i2 = i(vprobe_pre)
  let loop = tian_loop({$voltage_run}.v1, {$voltage_run}.i1, v2, i2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  let crossover = 0
  meas ac crossover when loop_db=0 fall=1
  meas ac crossover_phase find loop_phase at=$&crossover
  let preamp_phase_margin_deg = 180 + crossover_phase
  let crossover_mhz = crossover / 1e6
  let preamp_loop_gain_db = loop_db[0]
  set crossover = "$&crossover"
  if crossover > 0
    echo "preamp_loop_gain_db = $&preamp_loop_gain_db"
    echo "preamp_crossover_mhz = $&crossover_mhz"
    echo "preamp_phase_margin_deg = $&preamp_phase_margin_deg"
  else
    echo "no crossover found in gain $level, so no phase margin is printed"
    echo "preamp_phase_margin_deg = -180"
  end
  if $level = 0
    echo "open_loop_gain_db = $&preamp_loop_gain_db"
  end

  * fold and follower poles, with the loop closed and a current into in, from 1 MHz up
  * fold: the first point where fold's voltage per volt at in has turned 45 degrees from its phase at 1 MHz.
  * the input device carries gm times v(in) to fold, so this is where fold's impedance turns as the
  * cascode's gm meets fold's capacitance. below 1 MHz drive is not yet loaded by its capacitor, which
  * turns fold's impedance too, so that band is left out
  * follower: the first point where v(pre) per volt at drive has turned 45 degrees
  alterparam ip_pre = 0
  alterparam i_in = 1
  reset
  ac dec 50 1meg 2g
  let fold_turn = 180 / pi * (cph(v(xcore.xpreamp_xamp_fold) / v(in)) - cph(v(xcore.xpreamp_xamp_fold) / v(in))[0])
  let follower_turn = 180 / pi * (cph(v(amp_out) / v(xcore.xpreamp_xamp_drive)) - cph(v(amp_out) / v(xcore.xpreamp_xamp_drive))[0])
  let hertz = real(frequency)
  let fold_pole = vecmin(hertz + 1e15 * (fold_turn gt -45))
  let follower_pole = vecmin(hertz + 1e15 * (follower_turn gt -45))
  let fold_pole_mhz = fold_pole / 1e6
  let follower_pole_mhz = follower_pole / 1e6
  let fold_to_crossover = fold_pole / $crossover
  if fold_pole < 1.9e9
    echo "fold_pole_mhz = $&fold_pole_mhz"
    if $level = 0
      echo "fold_pole_over_crossover = $&fold_to_crossover"
    end
  else
    echo "the fold node did not turn 45 degrees below 2 GHz in gain $level"
  end
  if follower_pole < 1.9e9
    echo "follower_pole_mhz = $&follower_pole_mhz"
  else
    echo "the follower did not turn 45 degrees below 2 GHz in gain $level"
  end
end

* shaper at every peaking code, high gain
alterparam gain = 1
alterparam vp_pre = 0
alterparam ip_pre = 0
alterparam i_in = 0
foreach code 0 1 2 3
  alterparam peak_code = $code
  alterparam vp_sh = 1
  alterparam ip_sh = 0
  reset
  ac dec 20 100 2g
  let v1 = v(sum)
  let i1 = i(vprobe_sh)
  set voltage_run = $curplot
  alterparam vp_sh = 0
  alterparam ip_sh = 1
  reset
  ac dec 20 100 2g
  let v2 = v(sum)
  let i2 = i(vprobe_sh)
  let loop = tian_loop({$voltage_run}.v1, {$voltage_run}.i1, v2, i2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  let shaper_crossover = 0
  meas ac shaper_crossover when loop_db=0 fall=1
  meas ac shaper_crossover_phase find loop_phase at=$&shaper_crossover
  let shaper_phase_margin_deg = 180 + shaper_crossover_phase
  let shaper_crossover_mhz = shaper_crossover / 1e6
  let shaper_loop_gain_db = loop_db[0]
  set shaper_crossover = "$&shaper_crossover"
  if shaper_crossover > 0
    echo "shaper_loop_gain_db = $&shaper_loop_gain_db"
    echo "shaper_crossover_mhz = $&shaper_crossover_mhz"
    echo "shaper_phase_margin_deg = $&shaper_phase_margin_deg"
  else
    echo "no shaper crossover found at peak code $code, so no phase margin is printed"
    echo "shaper_phase_margin_deg = -180"
  end
end
.endc
