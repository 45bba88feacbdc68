* loop gains of the charge amplifier and the shaper
* the blocks are wired as in the front end, with a tian probe in each loop: a 0 V source
* in series and a 0 A source at its driving side, which leave the operating point as it is

.param gain=1 pzc_code=8 peak_code=1
.param vp_pre=0 ip_pre=0 vp_sh=0 ip_sh=0

vdd vdd 0 {vdd}

* references
xbias vdd 0 ibias_pre ibias_fb ibias_sh bias
xfbbias vdd 0 ibias_fb vwell vhold vgf vgp pzc3 pzc2 pzc1 pzc0 fbbias

* charge amplifier, opened between the follower and the feedback network
xpreamp vdd 0 ibias_pre in amp_out hg vwell vhold vgf pre preamp
vprobe_pre pre amp_out dc 0 ac {vp_pre}
iprobe_pre 0 amp_out dc 0 ac {ip_pre}

* pole-zero cancellation and shaper, opened between the summing node and the input gate
xpzc pre x vgp vwell 0 pzc
xshaper vdd 0 ibias_sh x out peak1 peak0 sum gate shaper
vprobe_sh gate sum dc 0 ac {vp_sh}
iprobe_sh 0 sum dc 0 ac {ip_sh}

* detector, test capacitor and load
cdet in 0 {cdet}
ileak 0 in {leakage}
xctest test in cap_cmim w=25.8u l=25.8u
rtest test 0 50
cout out 0 2p

* digital inputs
vhg hg_source 0 {gain*vdd}
rhg hg_source hg 1k
.include trim_codes.spice

.control
* charge amplifier in each gain
foreach level 1 0
  alterparam gain = $level
  alterparam vp_pre = 1
  alterparam ip_pre = 0
  reset
  ac dec 20 100 2g
  let v1 = v(amp_out)
  let i1 = i(vprobe_pre)
  set voltage_run = $curplot
  alterparam vp_pre = 0
  alterparam ip_pre = 1
  reset
  ac dec 20 100 2g
  let v2 = v(amp_out)
  let i2 = i(vprobe_pre)
  let loop = -1 / (1 - 1 / (2 * ({$voltage_run}.i1 * v2 - {$voltage_run}.v1 * i2) - {$voltage_run}.v1 - i2))
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac crossover when loop_db=0 fall=1
  meas ac crossover_phase find loop_phase at=$&crossover
  meas ac dc_gain find loop_db at=100
  let preamp_phase_margin_deg = 180 + crossover_phase
  let crossover_mhz = crossover / 1e6
  echo "preamp_loop_gain_db = $&dc_gain"
  echo "preamp_crossover_mhz = $&crossover_mhz"
  echo "preamp_phase_margin_deg = $&preamp_phase_margin_deg"
end

* shaper, high gain
alterparam gain = 1
alterparam vp_pre = 0
alterparam ip_pre = 0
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
let loop = -1 / (1 - 1 / (2 * ({$voltage_run}.i1 * v2 - {$voltage_run}.v1 * i2) - {$voltage_run}.v1 - i2))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac shaper_crossover when loop_db=0 fall=1
meas ac shaper_crossover_phase find loop_phase at=$&shaper_crossover
meas ac shaper_dc_gain find loop_db at=100
let shaper_phase_margin_deg = 180 + shaper_crossover_phase
let shaper_crossover_mhz = shaper_crossover / 1e6
echo "shaper_loop_gain_db = $&shaper_dc_gain"
echo "shaper_crossover_mhz = $&shaper_crossover_mhz"
echo "shaper_phase_margin_deg = $&shaper_phase_margin_deg"
.endc
