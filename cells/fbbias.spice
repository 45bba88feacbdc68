* feedback bias
.include rf_unit.spice
.subckt fbbias vdd vss ibias vwell vhold vgf vgp pzc_trim3 pzc_trim2 pzc_trim1 pzc_trim0
+ well_fb hold_out hold_fb line_fb offset_sense offset_fb

* reference input
XM1 ibias ibias vss vss sg13_hv_nmos w=10u l=2u ng=2 as=4.8p ad=1.9p ps=21.92u pd=10.76u

* reference filter
* 1 Mohm and 10 pF put a 16 kHz corner between the generator's noise and every mirror below,
* which took 6% of the ENC squared through the replica and the buffer tails
XR4 ibias ibias_filter vss rhigh w=0.5u l=340u b=0
XC7 ibias_filter vss cap_cmim w=57.7u l=57.7u
XC8 ibias_filter vss cap_cmim w=57.7u l=57.7u

* in-level replica
* 12.9/0.5 at 2.2 uA centres vhold on in. the input's own density (13.4/0.5)
* left vhold 2 mV high, and the unused cf plates then put 8 fC into in at a change of gain
XM2 replica replica vdd vdd sg13_hv_pmos w=12.9u l=0.5u ng=2 as=6.19p ad=2.45p ps=27.72u pd=7.2u
XM3 replica ibias_filter vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* well buffer
XM4 well_tail ibias_filter vss vss sg13_hv_nmos w=8u l=2u ng=2 as=3.84p ad=1.52p ps=17.92u pd=8.76u
XM5 well_mirror replica well_tail vss sg13_hv_nmos w=10u l=1u ng=2 as=4.8p ad=1.9p ps=21.92u pd=10.76u
XM6 vwell well_fb well_tail vss sg13_hv_nmos w=10u l=1u ng=2 as=4.8p ad=1.9p ps=21.92u pd=10.76u
* load at the replica density, so both pair drains sit at the same level
XM7 well_mirror well_mirror vdd vdd sg13_hv_pmos w=36u l=1u ng=4 as=12.06p ad=6.84p ps=56.68u pd=37.52u
XM8 vwell well_mirror vdd vdd sg13_hv_pmos w=36u l=1u ng=4 as=12.06p ad=6.84p ps=56.68u pd=37.52u

* hold buffer
* a second copy of the in level holds the unused cf plates, away from the wells that the moving units disturb
XM54 hold_tail ibias_filter vss vss sg13_hv_nmos w=8u l=2u ng=2 as=3.84p ad=1.52p ps=17.92u pd=8.76u
XM55 hold_mirror replica hold_tail vss sg13_hv_nmos w=10u l=1u ng=2 as=4.8p ad=1.9p ps=21.92u pd=10.76u
XM56 hold_out hold_fb hold_tail vss sg13_hv_nmos w=10u l=1u ng=2 as=4.8p ad=1.9p ps=21.92u pd=10.76u
XM57 hold_mirror hold_mirror vdd vdd sg13_hv_pmos w=36u l=1u ng=4 as=12.06p ad=6.84p ps=56.68u pd=37.52u
XM58 hold_out hold_mirror vdd vdd sg13_hv_pmos w=36u l=1u ng=4 as=12.06p ad=6.84p ps=56.68u pd=37.52u

* hold filter
* the 3.8 pF of held plates turn vhold noise into input current, so the buffer noise is
* filtered to a 40 kHz corner, below the shaping band
* 400 kohm, 1540 squares
XR2 hold_out hold_filter vss rppd w=0.5u l=385u b=0
XR3 hold_filter vhold vss rppd w=0.5u l=385u b=0
* 35 pF, about 40 pF with the held plates, so 9% and not 26% of what the drawn wiring
* couples into vhold reaches in through the plates. it also keeps vhold still when a
* switch edge lands on it
XC2 vhold vss cap_cmim w=57.7u l=57.7u
XC3 vhold vss cap_cmim w=57.7u l=57.7u
XC9 vhold vss cap_cmim w=57.7u l=57.7u
XC10 vhold vss cap_cmim w=57.7u l=57.7u
XC11 vhold vss cap_cmim w=57.7u l=57.7u
XC12 vhold vss cap_cmim w=57.7u l=57.7u
XC13 vhold vss cap_cmim w=57.7u l=57.7u

* rf replica
* four diode-connected units at 180 nA each give 2.5 Mohm a unit and 1.1 V of overdrive at slow
xrep1 vwell gate_replica gate_replica vwell vss rf_unit
xrep2 vwell gate_replica gate_replica vwell vss rf_unit
xrep3 vwell gate_replica gate_replica vwell vss rf_unit
xrep4 vwell gate_replica gate_replica vwell vss rf_unit
XM9 gate_replica ibias_filter vss vss sg13_hv_nmos w=2u l=5.9u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 2 pF holds the replica node through the short dips that the moving units put on vwell
XC6 gate_replica vss cap_cmim w=36.5u l=36.5u
* returns the replica current to vwell, so the well buffer carries no dc load
XM10 vwell dac_bias vdd vdd sg13_hv_pmos w=7.6u l=8u ng=3 as=2.18p ad=2.18p ps=11.86u pd=11.86u

* tail bias
XM11 tail_bias ibias_filter vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XM12 tail_bias tail_bias vdd vdd sg13_hv_pmos w=5u l=4u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u

* gate line buffer
* 17 uA puts the output resistance near 1/gm, 9 kohm, far below the 1 Mohm gate feed of each unit
XM13 line_tail tail_bias vdd vdd sg13_hv_pmos w=40u l=4u ng=8 as=10.5p ad=7.6p ps=54.2u pd=43.04u
XM14 line_mirror gate_replica line_tail vdd sg13_hv_pmos w=40u l=1u ng=8 as=10.5p ad=7.6p ps=54.2u pd=43.04u
XM15 vgf line_fb line_tail vdd sg13_hv_pmos w=40u l=1u ng=8 as=10.5p ad=7.6p ps=54.2u pd=43.04u
XM16 line_mirror line_mirror vss vss sg13_hv_nmos w=16u l=2u ng=4 as=5.36p ad=3.04p ps=26.68u pd=17.52u
XM17 vgf line_mirror vss vss sg13_hv_nmos w=16u l=2u ng=4 as=5.36p ad=3.04p ps=26.68u pd=17.52u
XC5 vgf vss cap_cmim w=25.8u l=25.8u

* offset buffer
* drives vgp itself and sets the offset across its feedback resistor, so the rp gate feeds
* see the buffer's output resistance and not the dac resistor
XM18 offset_tail tail_bias vdd vdd sg13_hv_pmos w=40u l=4u ng=8 as=10.5p ad=7.6p ps=54.2u pd=43.04u
XM19 offset_mirror gate_replica offset_tail vdd sg13_hv_pmos w=40u l=1u ng=8 as=10.5p ad=7.6p ps=54.2u pd=43.04u
XM20 vgp offset_fb offset_tail vdd sg13_hv_pmos w=40u l=1u ng=8 as=10.5p ad=7.6p ps=54.2u pd=43.04u
XM21 offset_mirror offset_mirror vss vss sg13_hv_nmos w=16u l=2u ng=4 as=5.36p ad=3.04p ps=26.68u pd=17.52u
XM22 vgp offset_mirror vss vss sg13_hv_nmos w=16u l=2u ng=4 as=5.36p ad=3.04p ps=26.68u pd=17.52u
XC1 vgp vss cap_cmim w=25.8u l=25.8u

* offset resistor
* 168 kohm turns a 90 nA step into 15 mV, 1% of rp
XR1 vgp offset_sense vss rppd w=0.5u l=350u b=0
* 1 pF across it keeps the sense node's pole out of the buffer loop, and a code settles in 0.2 us
XC4 vgp offset_sense cap_cmim w=25.8u l=25.8u
* takes out the seven steps that the three low bits send at code 8, so code 8 gives no offset
XM23 offset_sense ibias_filter vss vss sg13_hv_nmos w=2.3u l=8u ng=1 as=1.104p ad=1.104p ps=5.56u pd=5.56u

* dac reference
* a bit's current goes to the sense node while the bit is low, so a higher code raises vgp
* long devices keep the 90 nA unit current matched
XM24 dac_bias ibias_filter vss vss sg13_hv_nmos w=2.6u l=8u ng=1 as=1.248p ad=1.248p ps=6.16u pd=6.16u
XM25 dac_bias dac_bias vdd vdd sg13_hv_pmos w=8u l=8u ng=8 as=2.1p ad=1.52p ps=14.2u pd=11.04u

* trim bit 0
XM26 dac0 dac_bias vdd vdd sg13_hv_pmos w=1u l=8u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM27 dac0 off0 offset_sense vss sg13_hv_nmos w=1u l=1u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM28 dac0 on0 vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM29 off0 pzc_trim0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM30 off0 pzc_trim0 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XM31 on0 off0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM32 on0 off0 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* trim bit 1
XM33 dac1 dac_bias vdd vdd sg13_hv_pmos w=2u l=8u ng=2 as=0.96p ad=0.38p ps=5.92u pd=2.76u
XM34 dac1 off1 offset_sense vss sg13_hv_nmos w=1u l=1u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM35 dac1 on1 vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM36 off1 pzc_trim1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM37 off1 pzc_trim1 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XM38 on1 off1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM39 on1 off1 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* trim bit 2
XM40 dac2 dac_bias vdd vdd sg13_hv_pmos w=4u l=8u ng=4 as=1.34p ad=0.76p ps=8.68u pd=5.52u
XM41 dac2 off2 offset_sense vss sg13_hv_nmos w=1u l=1u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM42 dac2 on2 vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM43 off2 pzc_trim2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM44 off2 pzc_trim2 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XM45 on2 off2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM46 on2 off2 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* trim bit 3
XM47 dac3 dac_bias vdd vdd sg13_hv_pmos w=8u l=8u ng=8 as=2.1p ad=1.52p ps=14.2u pd=11.04u
XM48 dac3 off3 offset_sense vss sg13_hv_nmos w=1u l=1u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM49 dac3 on3 vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM50 off3 pzc_trim3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM51 off3 pzc_trim3 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XM52 on3 off3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XM53 on3 off3 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

.ends fbbias
