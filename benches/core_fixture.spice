* core on its references, pre and fb joined as in the front end
.include ../cells/bias.spice
.include ../cells/fbbias.spice

vdd vdd 0 {vdd}

* references
xbias vdd 0 ibias_pre ibias_fb ibias_sh bias
xfbbias vdd 0 ibias_fb vwell vhold vgf vgp pzc3 pzc2 pzc1 pzc0
+ vwell hold_out hold_out vgf offset_sense offset_sense fbbias
* stand-in for the shaper's reference diode
xshaper_reference ibias_sh ibias_sh 0 0 sg13_hv_nmos w=10u l=2u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u

* core
* x carries only its wire, because the shaper's input current comes from the follower and not from in
xcore vdd 0 ibias_pre in pre pre x hg vwell vhold vgf vgp core

* wire loads of the front end
xcw1 ibias_pre 0 cparasitic c=30f
xcw3 vwell 0 cparasitic c=60f
xcw7 vhold 0 cparasitic c=40f
xcw4 vgf 0 cparasitic c=40f
xcw5 vgp 0 cparasitic c=40f
xcw8 in 0 cparasitic c=60f
xcw9 x 0 cparasitic c=30f

* detector leakage and capacitance, the charge source is the bench's
ileak 0 in {leakage}
cdet in 0 {cdet}

* digital inputs
vhg hg_source 0 {gain*vdd}
rhg hg_source hg 1k
.include trim_codes.spice
