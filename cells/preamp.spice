* charge amplifier
.include rf_unit.spice
.subckt preamp vdd vss ibias in pre high_gain vwell vhold vgf fb
Xamp vdd vss ibias in pre comp_en_b preamp_amp
Xfeedback vdd vss in fb high_gain vwell vhold vgf comp_en_b preamp_feedback
.ends preamp

* amplifier
.subckt preamp_amp vdd vss ibias in out comp_en_b

* local bias
* cascode gate 0.52 V above the sink gate, so the cascode has 2 V across it at the fast corner.
* with more, its avalanche current and not its gds sets the output resistance
XR1 ibias nbias_top vss rppd w=0.5u l=102u b=0
* sink reference, 1/55 of the sink
XMB1 nbias_top nbias_top vss vss sg13_hv_nmos w=16u l=4u ng=2 as=7.68p ad=3.04p ps=33.92u pd=0.76u
* 1 Mohm and 18 pF keep the reference noise out of the 55x mirror
XR2 nbias_top vbn_filter vss rppd w=0.5u l=950u b=0
XR6 vbn_filter vbn vss rppd w=0.5u l=950u b=0
XC1 vbn vss cap_cmim w=63.5u l=63.5u
XC9 vbn vss cap_cmim w=63.5u l=63.5u
XC10 vbn vss cap_cmim w=63.5u l=63.5u
* load reference, 10 uA at the load density
XMB2 vbp_ref vbp_ref vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
* 0.5 V below the load reference leaves 0.62 V across the load and 0.1 V of margin on its cascode in low gain at the fast corner
XR3 vbp_ref vcp vss rppd w=0.5u l=95u b=0
* copy of the sink reference, from its filtered gate
XMB3 vcp vbn vss vss sg13_hv_nmos w=16u l=4u ng=2 as=7.68p ad=3.04p ps=33.92u pd=0.76u
* load gate filter
XR4 vbp_ref vbp_filter vss rppd w=0.5u l=960u b=0
XR7 vbp_filter vbp vss rppd w=0.5u l=960u b=0
XC2 vbp vdd cap_cmim w=60u l=60u
* input drain 0.3 V below vdd
XR5 vdd casc_ref vss rppd w=0.5u l=58u b=0
* input cascode reference at its density
XMB4 vcp1 vcp1 casc_ref vdd sg13_hv_pmos w=10u l=0.5u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
* copy of the sink reference, from its filtered gate
XMB5 vcp1 vbn vss vss sg13_hv_nmos w=16u l=4u ng=2 as=7.68p ad=3.04p ps=33.92u pd=0.76u
* cascode gate decoupling
XC3 vcp1 vdd cap_cmim w=60u l=60u
XC4 vcp vdd cap_cmim w=30u l=30u
XC5 ibias vss cap_cmim w=30u l=30u
* fold cascode gate filter
* the generator's noise on ibias reached the fold node through the cascode gate, 15% of the
* enc squared. 1 Mohm and 10 pF put a 16 kHz corner in that path
XR8 ibias vbc vss rhigh w=0.5u l=340u b=0
XC11 vbc vss cap_cmim w=57.7u l=57.7u
XC12 vbc vss cap_cmim w=57.7u l=57.7u

* input and its cascode
* 400 uA at gm/id 17 gives 6.9 mS with 2.7 pF of gate
XM1 casc1 in vdd vdd sg13_hv_pmos w=2400u l=0.5u ng=240 as=461.8p ad=456p ps=132.4u pd=91.2u
* short and wide so the input drain pole stays high
XM2 fold vcp1 casc1 vdd sg13_hv_pmos w=400u l=0.5u ng=40 as=81.8p ad=76p ps=56.36u pd=15.2u

* fold and cascode load
* 550 uA, long for output resistance with 0.45 V across it. 876 um and not 880 keeps the input
* at 400 uA, so in stays at the level that vhold copies
XM3 fold vbn vss vss sg13_hv_nmos w=876u l=4u ng=88 as=172.2p ad=166.4p ps=74.6u pd=33.44u
* 150 uA, gm/gds near 250 sets most of the dc gain
XM4 drive vbc fold vss sg13_hv_nmos w=200u l=2u ng=20 as=43.8p ad=38p ps=48.76u pd=7.6u
* wide for a 0.2 V saturation voltage, so it stays saturated at the fast corner and keeps the gain there
XM6 drive vcp load vdd sg13_hv_pmos w=200u l=1u ng=20 as=43.8p ad=38p ps=48.76u pd=7.6u
* 150 uA at gm/id 3.3 keeps its noise share near 2%
XM5 load vbp vdd vdd sg13_hv_pmos w=60u l=2u ng=6 as=17.2p ad=11.4p ps=43.44u pd=2.28u

* follower
* 200 uA, wide for a source-gate voltage under 0.75 V at slow
XM7 vss drive out out sg13_hv_pmos w=600u l=0.4u ng=60 as=119.8p ad=114p ps=63.96u pd=22.8u
* 200 uA, 20 times the load reference
XM8 out vbp_ref vdd vdd sg13_hv_pmos w=80u l=2u ng=8 as=21p ad=15.2p ps=44.2u pd=3.04u

* high-gain compensation, trades phase margin at 10 pF against rise time at 30 pF
* 6.5 um and not 8 um, because the extraction's smaller high-gain cf left 22.2 ns of rise at slow
XC7 drive vss cap_cmim w=6.5u l=6.5u
* low-gain compensation
* comp on the top plate and vss on the bottom, so the tracks under the 56 um mim land on vss
* and not on a plate that high gain leaves open
XC6 comp vss cap_cmim w=56u l=56u
* switch on the drive side, so in high gain drive sees only its junctions. drive rests at 1.6 to
* 2.5 V and falls to 0.66 V at full scale, which opens an nmos alone at the top and a pmos alone
* at the bottom. together near 400 ohm at rest, as the pmos to vdd was. drive on the inner strips
XM9 drive comp_en comp vss sg13_hv_nmos w=12u l=0.45u ng=4 as=4.02p ad=2.28p ps=14.68u pd=1.52u
XM12 drive comp_en_b comp vdd sg13_hv_pmos w=12u l=0.4u ng=4 as=4.02p ad=2.28p ps=14.68u pd=1.52u
* nmos gate
XM10 comp_en comp_en_b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XM11 comp_en comp_en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
* comp hold
* keeps comp at drive's level while the switch is open, so closing it kicks nothing. XMH4 sets
* hold_gate one diode above drive at 1 to 1.6 nA, so XMH5 carries no dc and gives 21 to 27 Mohm.
* a large step of drive saturates XMH5, which then passes only that current
XMH1 hold_bias vbn vss vss sg13_hv_nmos w=0.3u l=100u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XMH2 hold_bias hold_bias vdd vdd sg13_hv_pmos w=3u l=2u ng=1 as=1.44p ad=1.44p ps=6.96u pd=6.96u
XMH3 hold_gate hold_bias vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XMH4 hold_gate hold_gate drive vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XMH5 comp hold_gate drive vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u

.ends preamp_amp

* gain switching and feedback
.subckt preamp_feedback vdd vss in pre high_gain vwell vhold vgf comp_en_b

* gain control
* near-minimum gates, pmos twice the nmos
XM10 low_gain high_gain vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XM11 low_gain high_gain vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
* compensation closes before the slices connect and opens after they leave
XM12 nor1 low_gain vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XM13 comp_en_b slice_en nor1 vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XM14 comp_en_b low_gain vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM15 comp_en_b slice_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM16 comp_en comp_en_b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XM17 comp_en comp_en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM18 slice_en_b low_gain vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XM19 slice_en_b comp_en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XM20 slice_en_b low_gain nand1 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XM21 nand1 comp_en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XM22 slice_en slice_en_b vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XM23 slice_en slice_en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
* hold switches close only after the slice switches open
XM24 nor2 low_gain vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XM25 hold_en slice_en nor2 vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XM26 hold_en low_gain vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM27 hold_en slice_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM28 hold_en_b hold_en vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XM29 hold_en_b hold_en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* feedback slices
* slice 1 is the high-gain feedback, built like the others with its switches held closed
* its cf is 7.3% short, for the high-gain loop's loss of charge gain and the wiring that the
* drawn core adds to the high-gain feedback, which together gave a ratio of 19.0 to 19.3 on the extraction
Xslice1 in pre vwell vhold vgf vdd vss vss vdd vdd vss preamp_slice cf_length=10.66u
Xslice2 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice3 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice4 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice5 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice6 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice7 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice8 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice9 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice10 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice11 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice12 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice13 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice14 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice15 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice16 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice17 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice18 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice19 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice
Xslice20 in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss preamp_slice

* well decoupling
* the units' channels couple pre into vwell and vwell into in, through the buffer's
* output resistance, which added some 5 fF to the high-gain feedback. 36 pF holds vwell in the shaping band
XC1 vwell vdd cap_cmim w=63.5u l=63.5u
XC2 vwell vdd cap_cmim w=63.5u l=63.5u
XC3 vwell vdd cap_cmim w=63.5u l=63.5u
XC4 vwell vdd cap_cmim w=63.5u l=63.5u
XC5 vwell vdd cap_cmim w=63.5u l=63.5u
XC6 vwell vdd cap_cmim w=63.5u l=63.5u

.ends preamp_feedback

* one feedback slice
.subckt preamp_slice in pre vwell vhold vgf slice_en slice_en_b hold_en hold_en_b vdd vss cf_length=11.5u

* feedback units
xrf in rf_end vgf vwell vss rf_unit
XCF in cf_end cap_cmim w=11.5u l={cf_length}

* rf switch, left open when the slice is unused
* minimum size, in series with 2.5 Mohm
XM1 rf_end slice_en pre vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u
XM2 rf_end slice_en_b pre vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u

* cf switch to pre, a few kohm against 200 fF
XM3 cf_end slice_en pre vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XM4 cf_end slice_en_b pre vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* cf hold to vhold
* not to vwell, which the moving units' wells disturb during a pulse. 1.4 um takes up on closing
* about the charge that the opening cf switch leaves on the plate (2 um left vhold 1.2 mV low)
XM5 cf_end hold_en vhold vss sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.672p ad=0.672p ps=3.76u pd=3.76u
XM6 cf_end hold_en_b vhold vdd sg13_hv_pmos w=1.4u l=0.4u ng=1 as=0.672p ad=0.672p ps=3.76u pd=3.76u

.ends preamp_slice
