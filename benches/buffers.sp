* loop gains of the four buffers of the feedback bias

.param gain=0 pzc_code=8 peak_code=1
.param vp_well=0 ip_well=0 vp_hold=0 ip_hold=0 vp_line=0 ip_line=0 vp_offset=0 ip_offset=0

* with the four probes in place, dynamic gmin stepping at its default factor of 10 fails at slow in low gain.
* a factor of 20 reaches the same operating point as the closed front end
.option gminfactor=20

vdd vdd 0 {vdd}

* feedback bias, each buffer opened at the gate that senses its output
* each probe is a 0 V source in series and a 0 A source at the driving side, so the operating point stays as it is
xbias vdd 0 ibias_pre ibias_fb ibias_sh bias
xfbbias vdd 0 ibias_fb vwell vhold vgf vgp pzc3 pzc2 pzc1 pzc0
+ well_fb hold_out hold_fb line_fb offset_sense offset_fb fbbias
vprobe_well well_fb vwell dc 0 ac {vp_well}
iprobe_well 0 vwell dc 0 ac {ip_well}
vprobe_hold hold_fb hold_out dc 0 ac {vp_hold}
iprobe_hold 0 hold_out dc 0 ac {ip_hold}
vprobe_line line_fb vgf dc 0 ac {vp_line}
iprobe_line 0 vgf dc 0 ac {ip_line}
vprobe_offset offset_fb offset_sense dc 0 ac {vp_offset}
iprobe_offset 0 offset_sense dc 0 ac {ip_offset}

* loads, wired as in the front end
xcore vdd 0 ibias_pre in pre pre x hg vwell vhold vgf vgp core
xshaper vdd 0 ibias_sh x out peak1 peak0 sum sum shaper
cdet in 0 20p
ileak 0 in {leakage}
xctest test in cap_cmim w=25.8u l=25.8u
rtest test 0 50
cout out 0 2p
xcw3 vwell 0 cparasitic c=60f
xcw7 vhold 0 cparasitic c=40f
xcw4 vgf 0 cparasitic c=40f
xcw5 vgp 0 cparasitic c=40f
xcw8 in 0 cparasitic c=60f
xcw9 x 0 cparasitic c=30f

* digital inputs
vhg hg_source 0 {gain*vdd}
rhg hg_source hg 1k
.include trim_codes.spice
.include tian.spice

.control
* driving side of each probe, in the order of the loop below
set nodes = ( vwell hold_out vgf offset_sense )
set index = 1
foreach buffer well hold line offset
  set node = $nodes[$index]

  * voltage injection, then current injection
  alterparam vp_$buffer = 1
  alterparam ip_$buffer = 0
  reset
  ac dec 20 10 1g
  let v1 = v($node)
  let i1 = i(vprobe_$buffer)
  set voltage_run = $curplot
  alterparam vp_$buffer = 0
  alterparam ip_$buffer = 1
  reset
  ac dec 20 10 1g
  let v2 = v($node)
  let i2 = i(vprobe_$buffer)
  alterparam ip_$buffer = 0

  let loop = tian_loop({$voltage_run}.v1, {$voltage_run}.i1, v2, i2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)

  * a failed measure keeps these values, and a missing crossover then prints a failing margin
  let crossover = 0
  let crossover_phase = 1000
  let dc_gain = 0
  meas ac crossover when loop_db=0 fall=1
  meas ac crossover_phase find loop_phase at=$&crossover
  meas ac dc_gain find loop_db at=10
  if crossover > 0 & crossover_phase < 1000
    let margin = 180 + crossover_phase
  else
    echo "$buffer buffer: no crossover found, margin taken as 0"
    let margin = 0
  end
  let crossover_mhz = crossover / 1e6
  echo "buffer_phase_margin_deg = $&margin"
  echo "{$buffer}_crossover_mhz = $&crossover_mhz"
  echo "{$buffer}_loop_gain_db = $&dc_gain"

  let index = $index + 1
  set index = "$&index"
end
.endc
