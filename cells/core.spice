* preamp and pole-zero cancellation
* pre is the follower output and fb the feedback network, joined one level up so the loop bench can open the loop
.subckt core vdd vss ibias in pre fb x high_gain vwell vhold vgf vgp

xpreamp vdd vss ibias in pre high_gain vwell vhold vgf fb preamp
xpzc pre x vgp vwell vss pzc

.ends core
