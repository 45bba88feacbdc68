* feedback resistor unit, 5 Mohm at rest
.subckt rf_unit a b gate well vss

* triode stack
* seven 9.4 um segments of 0.3 um give W/L = 1/219, so 5 Mohm needs about 1 V of overdrive
XM1 a gate n1 well sg13_hv_pmos w=0.3u l=9.4u ng=1 as=0.18p ad=0.114p ps=1.8u pd=0.76u
XM2 n1 gate n2 well sg13_hv_pmos w=0.3u l=9.4u ng=1 as=0.114p ad=0.114p ps=0.76u pd=0.76u
XM3 n2 gate n3 well sg13_hv_pmos w=0.3u l=9.4u ng=1 as=0.114p ad=0.114p ps=0.76u pd=0.76u
XM4 n3 gate n4 well sg13_hv_pmos w=0.3u l=9.4u ng=1 as=0.114p ad=0.114p ps=0.76u pd=0.76u
XM5 n4 gate n5 well sg13_hv_pmos w=0.3u l=9.4u ng=1 as=0.114p ad=0.114p ps=0.76u pd=0.76u
XM6 n5 gate n6 well sg13_hv_pmos w=0.3u l=9.4u ng=1 as=0.114p ad=0.114p ps=0.76u pd=0.76u
XM7 n6 gate b well sg13_hv_pmos w=0.3u l=9.4u ng=1 as=0.114p ad=0.18p ps=0.76u pd=1.8u

* gate decoupling
* 400 fF against the 45 fF of channel keeps each unit's gate near its line while its ends move
* it goes to vss, because on the well it would couple every gate line into vwell
XC1 gate vss cap_cmim w=16.3u l=16.3u

.ends rf_unit

