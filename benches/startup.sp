* start-up of the bias generator

.csparam ramp_s={ramp}
.option method=gear reltol=1e-4

xbias vdd 0 ibias_pre ibias_fb ibias_sh bias

* supply ramp after a 1 us delay
* the dc value serves the live operating point, the ramp the transient
vsup vdd 0 dc {vdd} pwl(0 0 1u 0 {1u+ramp} {vdd})

* receiving diodes
vpre ibias_pre dpre 0
xdpre dpre dpre 0 0 sg13_hv_nmos w=10u l=2u ng=2 as=4.8p ad=1.9p ps=21.92u pd=10.76u
vfb ibias_fb dfb 0
xdfb dfb dfb 0 0 sg13_hv_nmos w=10u l=2u ng=2 as=4.8p ad=1.9p ps=21.92u pd=10.76u
vsh ibias_sh dsh 0
xdsh dsh dsh 0 0 sg13_hv_nmos w=10u l=2u ng=2 as=4.8p ad=1.9p ps=21.92u pd=10.76u

* steer the operating point to the live state
* every node of the loop is set near its live level, because a start-up fault can leave the zero state as near
.nodeset v(xbias.ngate)=0.8 v(xbias.nsrc)=0.1 v(xbias.pgate)={vdd-0.9} v(xbias.kick)=0

.control
op
let live_ua = i(vpre) * 1e6
let idd_ua = -i(vsup) * 1e6
print live_ua
print idd_ua
set live_pre = "$&i(vpre)"
set live_fb = "$&i(vfb)"
set live_sh = "$&i(vsh)"

* a dead operating point must fail the row, not pass it
set dead = 0
if live_ua < 5
  echo "the operating point is not the live state, so the whole run counts as settling time"
  set dead = 1
end

let ramp_end = 1u + ramp_s
let tail = 100u
let tstop = ramp_end + tail
let tmax = tstop / 2000
set ramp_end = "$&ramp_end"
set tail = "$&tail"
tran $&tmax $&tstop 0 $&tmax

* last sample outside the 2% band of any output
let out_pre = abs(i(vpre) / $live_pre - 1) gt 0.02
let out_fb = abs(i(vfb) / $live_fb - 1) gt 0.02
let out_sh = abs(i(vsh) / $live_sh - 1) gt 0.02
let outside = (out_pre + out_fb + out_sh) gt 0
let settle = vecmax(time * outside) - $ramp_end
if settle < 0
  let settle = 0
end
if $dead = 1
  let settle = $tail
end
let settle_us = settle * 1e6
print settle_us
.endc
