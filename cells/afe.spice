* dosimeter front end
.subckt afe vdd vss in test out high_gain pzc_trim3 pzc_trim2 pzc_trim1 pzc_trim0 peak_trim1 peak_trim0

* shared references
xbias vdd vss ibias_pre ibias_fb ibias_sh bias
* the loop of each bias buffer is closed here, so that the buffer bench can open it
xfbbias vdd vss ibias_fb vwell vhold vgf vgp pzc_trim3 pzc_trim2 pzc_trim1 pzc_trim0
+ vwell hold_out hold_out vgf offset_sense offset_sense fbbias

* signal chain
xcore vdd vss ibias_pre in pre pre x high_gain vwell vhold vgf vgp core
xshaper vdd vss ibias_sh x out peak_trim1 peak_trim0 sum sum shaper

* test charge
* 1 pF gives 2 pC for a 2 V step
xctest test in cap_cmim w=25.8u l=25.8u

* wire loads
* reference and gate lines run the length of the core, about 300 um each
xcw1 ibias_pre vss cparasitic c=30f
xcw2 ibias_sh vss cparasitic c=30f
xcw3 vwell vss cparasitic c=60f
xcw7 vhold vss cparasitic c=40f
xcw4 vgf vss cparasitic c=40f
xcw5 vgp vss cparasitic c=40f
xcw6 test vss cparasitic c=20f
* in from the pin and the test capacitor, x from the core to the shaper
xcw8 in vss cparasitic c=60f
xcw9 x vss cparasitic c=30f

.ends afe
