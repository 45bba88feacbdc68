* bandwidth of pre in each gain
.include ../cells/bias.spice
.include ../cells/fbbias.spice


.param gain=1 cdet=30p pzc_code=8 peak_code=1

vdd vdd 0 {vdd}

* references
xbias vdd 0 ibias_pre ibias_fb ibias_sh bias
xfbbias vdd 0 ibias_fb vwell vhold vgf vgp pzc3 pzc2 pzc1 pzc0
+ vwell hold_out hold_out vgf offset_sense offset_sense fbbias
* stand-in for the shaper's reference diode
xshaper_reference ibias_sh ibias_sh 0 0 sg13_hv_nmos w=10u l=2u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u

* core, pre and fb joined as in the front end
xcore vdd 0 ibias_pre in pre pre x hg vwell vhold vgf vgp core

* wire loads of the front end
xcw1 ibias_pre 0 cparasitic c=30f
xcw3 vwell 0 cparasitic c=60f
xcw7 vhold 0 cparasitic c=40f
xcw4 vgf 0 cparasitic c=40f
xcw5 vgp 0 cparasitic c=40f
xcw8 in 0 cparasitic c=60f
xcw9 x 0 cparasitic c=30f

* detector
idet 0 in dc 0 ac 1
ileak 0 in {leakage}
cdet in 0 {cdet}

* digital inputs
vhg hg_source 0 {gain*vdd}
rhg hg_source hg 1k
.include trim_codes.spice

.control
save v(pre)
compose gains values 1 0
let bandwidth = vector(2)
let index = 0

* charge response, |v(pre)| times frequency, against its value at 2 MHz. this is above the rf corner
* near 320 kHz and far below the loop's crossover, where pre is the charge over cf
while index < 2
  let level = gains[index]
  alterparam gain = $&level
  reset
  ac dec 100 1meg 1g
  let hertz = real(frequency)
  let response = abs(v(pre)) * hertz
  let reference = 0
  meas ac reference find response at=2meg
  let relative = response / reference
  let corner = 0
  meas ac corner when relative=0.70711 fall=1
  let bandwidth[index] = corner / 1e6
  let index = index + 1
end

let bandwidth_high_mhz = bandwidth[0]
let bandwidth_low_mhz = bandwidth[1]
echo "bandwidth_high_mhz = $&bandwidth_high_mhz"
echo "bandwidth_low_mhz = $&bandwidth_low_mhz"
.endc
