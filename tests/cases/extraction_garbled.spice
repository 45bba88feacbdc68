.subckt cell vdd vss in out
X0 out in vdd vdd sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.5u
C0 in out
.ends cell
