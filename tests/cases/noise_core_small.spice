* a made-up extracted core: the amplifier, one high-gain and one unused slice, one rp unit
.subckt core vdd vss ibias in pre fb x high_gain vwell vhold vgf vgp
X17 vdd in xpreamp_xamp_casc1 vdd sg13_hv_pmos w=2400u l=0.5u ng=240
X4 xpreamp_xamp_fold xpreamp_xamp_vcp1 xpreamp_xamp_casc1 vdd sg13_hv_pmos w=400u l=0.5u
X9 vss xpreamp_xamp_vbn xpreamp_xamp_fold vss sg13_hv_nmos w=876u l=4u
X2 xpreamp_xamp_drive xpreamp_xamp_vbc xpreamp_xamp_fold vss sg13_hv_nmos w=200u l=2u
X31 vdd xpreamp_xamp_vbp xpreamp_xamp_load vdd sg13_hv_pmos w=60u l=2u
X5 xpreamp_xamp_drive xpreamp_xamp_vcp xpreamp_xamp_load vdd sg13_hv_pmos w=200u l=1u
X6 vss xpreamp_xamp_drive pre pre sg13_hv_pmos w=600u l=0.4u
X7 pre xpreamp_xamp_vbp_ref vdd vdd sg13_hv_pmos w=80u l=2u
X8 xpreamp_xamp_nbias_top xpreamp_xamp_nbias_top vss vss sg13_hv_nmos w=16u l=4u
X10 xpreamp_xamp_vcp xpreamp_xamp_vbn vss vss sg13_hv_nmos w=16u l=4u
X11 xpreamp_xamp_casc_ref xpreamp_xamp_vcp1 xpreamp_xamp_vcp1 vdd sg13_hv_pmos w=10u l=0.5u
X12 xpreamp_xamp_nbias_top ibias vss rppd l=102u w=0.5u
X13 xpreamp_xamp_vbn xpreamp_xamp_nbias_top vss rppd l=1900u w=0.5u
X14 xpreamp_xamp_vbc ibias vss rhigh l=340u w=0.5u
X15 xpreamp_xamp_comp xpreamp_comp_en_b vdd vdd sg13_hv_pmos w=10u l=0.4u
X16 vdd high_gain xpreamp_xfeedback_low_gain vdd sg13_hv_pmos w=2u l=0.4u
X40 net_1 net_2 in vwell sg13_hv_pmos w=0.3u l=9.4u
X41 net_3 net_2 net_1 vwell sg13_hv_pmos w=0.3u l=9.4u
X42 net_2 vgf vss rhigh l=340u w=0.5u
X43 fb vss net_3 vdd sg13_hv_pmos w=0.5u l=0.4u
X44 in net_4 cap_cmim w=11.5u l=11.5u
X45 fb vdd net_4 vss sg13_hv_nmos w=2u l=0.45u
X46 vhold vss net_4 vss sg13_hv_nmos w=1.4u l=0.45u
X50 in net_5 net_6 vwell sg13_hv_pmos w=0.3u l=9.4u
X51 net_6 net_5 net_7 vwell sg13_hv_pmos w=0.3u l=9.4u
X52 vgf net_5 vss rhigh l=340u w=0.5u
X53 fb xpreamp_xfeedback_slice_en net_7 vss sg13_hv_nmos w=0.5u l=0.45u
X54 in net_8 cap_cmim w=11.5u l=11.5u
X55 net_8 xpreamp_xfeedback_hold_en vhold vss sg13_hv_nmos w=1.4u l=0.45u
X60 pre net_9 net_10 vwell sg13_hv_pmos w=0.3u l=9.4u
X61 net_10 net_9 x vwell sg13_hv_pmos w=0.3u l=9.4u
X62 vgp net_9 vss rhigh l=340u w=0.5u
X63 net_9 vss cap_cmim w=16.3u l=16.3u
X70 vwell vwell vwell vwell sg13_hv_pmos w=3u l=9.4u
Rfloat0 net_11 0 1e15
C0 in vdd 5f
C1 net_3 pre 0.1f
.ends core
