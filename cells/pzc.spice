* pole-zero cancellation
.include rf_unit.spice
.subckt pzc pre x vgp vwell vss

* rp
* ten feedback units on vgp make 254 kohm, so rp cp equals rf cf
xrp1 pre x vgp vwell vss rf_unit
xrp2 pre x vgp vwell vss rf_unit
xrp3 pre x vgp vwell vss rf_unit
xrp4 pre x vgp vwell vss rf_unit
xrp5 pre x vgp vwell vss rf_unit
xrp6 pre x vgp vwell vss rf_unit
xrp7 pre x vgp vwell vss rf_unit
xrp8 pre x vgp vwell vss rf_unit
xrp9 pre x vgp vwell vss rf_unit
xrp10 pre x vgp vwell vss rf_unit

* cp
* ten cf units make 2 pF, bottom plates on pre where the preamp follower drives them
XCP1 x pre cap_cmim w=11.5u l=11.5u
XCP2 x pre cap_cmim w=11.5u l=11.5u
XCP3 x pre cap_cmim w=11.5u l=11.5u
XCP4 x pre cap_cmim w=11.5u l=11.5u
XCP5 x pre cap_cmim w=11.5u l=11.5u
XCP6 x pre cap_cmim w=11.5u l=11.5u
XCP7 x pre cap_cmim w=11.5u l=11.5u
XCP8 x pre cap_cmim w=11.5u l=11.5u
XCP9 x pre cap_cmim w=11.5u l=11.5u
XCP10 x pre cap_cmim w=11.5u l=11.5u

* cx
* 1.70 pF with the rp channels, the rs strip and the wire make 2.0 pF at x, which halves its excursion
XCX1 x vss cap_cmim w=33.6u l=33.6u

.ends pzc
