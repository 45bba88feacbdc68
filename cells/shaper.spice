* shaper
* sum and gate are one net in the front end, and the loop bench breaks the loop between them
.subckt shaper vdd vss ibias x out peak_trim1 peak_trim0 sum gate

* bias
* 10 uA reference diode and mirrors at l=2u for the fold sink ratio
XMN1 ibias ibias vss vss sg13_hv_nmos w=10u l=2u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
* 1 Mohm and 10 pF keep the generator's noise off the fold sink, where it goes straight to out
XRF1 ibias ibias_filter vss rhigh w=0.5u l=340u b=0
XCF1 ibias_filter vss cap_cmim w=57.7u l=57.7u
XCF2 ibias_filter vss cap_cmim w=57.7u l=57.7u
* one unit feeds the pmos reference
XMN2 pbias ibias_filter vss vss sg13_hv_nmos w=10u l=2u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
* pmos reference at 2.5 uA per 10 um keeps every pmos source near 0.14 V of saturation voltage
XMP1 pbias pbias vdd vdd sg13_hv_pmos w=40u l=1u ng=4 as=13.4p ad=7.6p ps=42.68u pd=1.52u
* half a unit biases the cascode gate
XMP2 ncas pbias vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=9.6p ad=3.8p ps=41.92u pd=0.76u
* weak diode puts the fold node about 0.38 V up, twice the sink saturation voltage
XMN3 ncas ncas vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* input and fold
* 39 uA in 190/0.5 puts sum within 1 mV of the in level
* it has less width than the preamp input's density gives, because its drain sits 2.6 V lower than that cascoded input's
XMIN fold gate vdd vdd sg13_hv_pmos w=190u l=0.5u ng=19 as=44.8p ad=36.1p ps=70.8u pd=7.22u
* six units sink the input and the cascode branch
XMSINK fold ibias_filter vss vss sg13_hv_nmos w=60u l=2u ng=6 as=17.2p ad=11.4p ps=43.44u pd=2.28u
* 0.2 V of saturation voltage leaves hz room to 0.6 V
XMCAS hz ncas fold vss sg13_hv_nmos w=10u l=1u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
* 19 uA cascode branch drives the rising edge at hz
XMLOAD hz pbias vdd vdd sg13_hv_pmos w=70u l=1u ng=7 as=16.2p ad=16.2p ps=23.24u pd=23.24u
* 3 pF sets the dominant pole, about 18 MHz crossover and 60 degrees with 2 pF on out
XCC hz vdd cap_cmim w=44.668u l=44.668u

* follower
* well on out removes body effect, 100 um keeps the follower pole near 40 MHz with 2 pF
XMF vss hz out out sg13_hv_pmos w=100u l=0.4u ng=10 as=24.8p ad=19p ps=44.96u pd=3.8u
* 30 uA source for the rising edge, saturated down to 0.14 V below vdd
XMFS out pbias vdd vdd sg13_hv_pmos w=120u l=1u ng=12 as=28.6p ad=22.8p ps=45.72u pd=4.56u

* rs
* taps of 46.3, 56.4, 68.0 and 81.1 kohm, switch included, scale rp || rs by 0.80, 0.93, 1.08 and 1.25
XRS1 x rs1 vss rppd w=1u l=43.51u b=0
XRS2 rs1 rs2 vss rppd w=1u l=43.51u b=0
XRS3 rs2 rs3 vss rppd w=1u l=43.51u b=0
XRS4 rs3 ts0 vss rppd w=1u l=43.51u b=0
XRS5 ts0 ts1 vss rppd w=1u l=38.70u b=0
XRS6 ts1 ts2 vss rppd w=1u l=45.12u b=0
XRS7 ts2 ts3 vss rppd w=1u l=50.37u b=0

* ri and ci
* taps of 0.80, 0.93, 1.08 and 1.25 times 119 kohm, switch included, give 1.85 mV/fC
* seven 210 fF units and 0.2 pF of tap chain make ri ci equal to the cr constant within 2% at codes 1 and 2
XRI1 out ri1 vss rppd w=1u l=45.49u b=0
XRI2 ri1 ri2 vss rppd w=1u l=45.49u b=0
XRI3 ri2 ri3 vss rppd w=1u l=45.49u b=0
XRI4 ri3 ri4 vss rppd w=1u l=45.49u b=0
XRI5 ri4 ri5 vss rppd w=1u l=45.49u b=0
XRI6 ri5 ri6 vss rppd w=1u l=45.49u b=0
XRI7 ri6 ri7 vss rppd w=1u l=45.49u b=0
XRI8 ri7 ti0 vss rppd w=1u l=45.49u b=0
XRI9 ti0 ri9 vss rppd w=1u l=29.93u b=0
XRI10 ri9 ti1 vss rppd w=1u l=29.93u b=0
XRI11 ti1 ri11 vss rppd w=1u l=34.65u b=0
XRI12 ri11 ti2 vss rppd w=1u l=34.65u b=0
XRI13 ti2 ri13 vss rppd w=1u l=39.21u b=0
XRI14 ri13 ti3 vss rppd w=1u l=39.21u b=0
XCI1 sum out cap_cmim w=11.796u l=11.796u
XCI2 sum out cap_cmim w=11.796u l=11.796u
XCI3 sum out cap_cmim w=11.796u l=11.796u
XCI4 sum out cap_cmim w=11.796u l=11.796u
XCI5 sum out cap_cmim w=11.796u l=11.796u
XCI6 sum out cap_cmim w=11.796u l=11.796u
XCI7 sum out cap_cmim w=11.796u l=11.796u

* baseline current
* the input source-gate voltage across 152 kohm gives 4.2 uA, so out rests 0.47 V below sum at peak code 1
XRB1 vdd rb1 vss rppd w=1u l=48.99u b=0
XRB2 rb1 rb2 vss rppd w=1u l=48.99u b=0
XRB3 rb2 rb3 vss rppd w=1u l=48.99u b=0
XRB4 rb3 rb4 vss rppd w=1u l=48.99u b=0
XRB5 rb4 rb5 vss rppd w=1u l=48.99u b=0
XRB6 rb5 rb6 vss rppd w=1u l=48.99u b=0
XRB7 rb6 rb7 vss rppd w=1u l=48.99u b=0
XRB8 rb7 rb8 vss rppd w=1u l=48.99u b=0
XRB9 rb8 rb9 vss rppd w=1u l=48.99u b=0
XRB10 rb9 rb10 vss rppd w=1u l=48.99u b=0
XRB11 rb10 rb11 vss rppd w=1u l=48.99u b=0
XRB12 rb11 sum vss rppd w=1u l=48.99u b=0

* trim inverters
* minimum size, they drive only switch gates
XMI1 trim1_b peak_trim1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMI2 trim1_b peak_trim1 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMI3 trim0_b peak_trim0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMI4 trim0_b peak_trim0 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* rs tap switches
* two series pmos decode the code, 1.3 kohm in all is counted in each tap
XMS1 ts0 peak_trim1 ms0 vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMS2 ms0 peak_trim0 sum vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMS3 ts1 peak_trim1 ms1 vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMS4 ms1 trim0_b sum vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMS5 ts2 trim1_b ms2 vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMS6 ms2 peak_trim0 sum vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMS7 ts3 trim1_b ms3 vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMS8 ms3 trim0_b sum vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u

* ri tap switches
XMR1 ti0 peak_trim1 mr0 vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMR2 mr0 peak_trim0 sum vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMR3 ti1 peak_trim1 mr1 vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMR4 mr1 trim0_b sum vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMR5 ti2 trim1_b mr2 vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMR6 mr2 peak_trim0 sum vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMR7 ti3 trim1_b mr3 vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMR8 mr3 trim0_b sum vdd sg13_hv_pmos w=10u l=0.4u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u

* wire loads
* wire load, sum runs past the eight tap switches
XCW1 sum vss cparasitic c=20f
* wire load, out leaves the block
XCW2 out vss cparasitic c=30f

.ends shaper
