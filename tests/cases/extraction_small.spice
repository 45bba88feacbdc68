* three fingers of one device, one of them reversed, and a gate feed of three strips
.subckt cell vdd vss in out gate
X0 out in vdd vdd sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.5u pre_layout=0
X1 vdd in out vdd sg13_hv_pmos ad=3p pd=4u as=1p ps=2u w=10u l=0.5u pre_layout=0
X2 out in vdd vdd sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.5u pre_layout=0
X3 out vss vss vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=0.5u pre_layout=0
X4 gate net_a vss rhigh l=10u w=0.5u
X5 net_a net_b vss rhigh l=10u w=0.5u
X6 net_b local vss rhigh l=20u w=0.5u
X7 local vss cap_cmim l=10u w=10u
X8 local out vss rppd l=5u w=0.5u
C0 net_a vss 4f
C1 net_b out 2f
C2 net_a net_b 1f
C3 in out 0.5f
Rfloat0 body 0 1e15
C4 body vss 3f
.ends cell
