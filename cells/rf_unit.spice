* feedback resistor unit, 2.5 Mohm at rest
.subckt rf_unit a b gate well vss

* triode stack
* five 9.4 um segments of 0.3 um give W/L = 1/157, so 2.5 Mohm needs 1.3 V of overdrive at typical
XM1 a gate_local n1 well sg13_hv_pmos w=0.3u l=9.4u ng=1 as=0.18p ad=0.114p ps=1.8u pd=0.76u
XM2 n1 gate_local n2 well sg13_hv_pmos w=0.3u l=9.4u ng=1 as=0.114p ad=0.114p ps=0.76u pd=0.76u
XM3 n2 gate_local n3 well sg13_hv_pmos w=0.3u l=9.4u ng=1 as=0.114p ad=0.114p ps=0.76u pd=0.76u
XM4 n3 gate_local n4 well sg13_hv_pmos w=0.3u l=9.4u ng=1 as=0.114p ad=0.114p ps=0.76u pd=0.76u
XM5 n4 gate_local b well sg13_hv_pmos w=0.3u l=9.4u ng=1 as=0.114p ad=0.18p ps=0.76u pd=1.8u

* gate feed
* 1 Mohm is a hundred times the output resistance of the line buffers, so the line does not
* sum the channel coupling of the units on it, and with 0.47 pF at the gate a trim step
* still settles in a few microseconds
XR1 gate gate_local vss rhigh w=0.5u l=340u b=0
* 400 fF against 68 fF of channel, to vss so that no gate couples into vwell
XC1 gate_local vss cap_cmim w=16.3u l=16.3u

.ends rf_unit
