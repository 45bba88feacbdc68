* preamp and pole-zero cancellation
.subckt core vdd vss ibias in pre x high_gain vwell vhold vgf vgp

xpreamp vdd vss ibias in pre high_gain vwell vhold vgf pre preamp
xpzc pre x vgp vwell vss pzc

.ends core
