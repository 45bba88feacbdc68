# core layout: preamp and pzc, written into the current folder as core.gds
# a failed step exits non-zero, so make stops
if {[catch {

drc off
snap internal

# geometry helpers, all in microns

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc via {type x y {half 0.2}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# flat via pad of 0.144 um2, for tight spots on small devices
proc pad {type x y} {
    rect $type [expr {$x - 0.24}] [expr {$y - 0.15}] [expr {$x + 0.24}] [expr {$y + 0.15}]
}

# stacked vias from metal $from up to metal $to
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            via via5 $x $y 0.4
        } else {
            via via$level $x $y
        }
    }
}

# terminals of a generated device, label -> {x y} in the parent
proc terminals {inst} {
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set def [instance list celldef $inst]
    if {![file exists $def.mag]} { writeall force $def }
    set f [open $def.mag]
    set scale 0.01
    set result {}
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^[rf]label \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> lx1 ly1 lx2 ly2 name]} {
            dict set result $name [list [expr {$cx + ($lx1 + $lx2) / 2.0 * $scale}] \
                [expr {$cy + ($ly1 + $ly2) / 2.0 * $scale}]]
        }
    }
    close $f
    dict set result bbox [list $x1 $y1 $x2 $y2]
    return $result
}

proc device {inst type x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$type $inst {*}$args
    return [terminals $inst]
}

# mos with its fingers strapped on metal3 (drain above source), gate on
# metal2 along the top. returns each terminal as {x1 x2 y} on metal3, where a
# drop can land anywhere from x1 to x2
proc mos {inst type x y w l nf args} {
    if {$nf == 1} {
        # no generator vias on source and drain, whose stubs on a narrow
        # device break metal areas; pads sit outside the gate bars instead
        set t [device $inst $type $x $y w $w l $l nf 1 viasrc 0 viadrn 0 {*}$args]
        set result [dict create bbox [dict get $t bbox]]
        foreach term {D S} side {-1 1} {
            lassign [dict get $t $term] tx ty
            set px [expr {$tx + $side * 0.45}]
            # a finger under 0.5 um has gate contacts beside its own, so the
            # metal1 stays as thin as its contact and ends at it
            if {$w < 0.5} {
                set inner [expr {$tx - $side * 0.13}]
                set outer [expr {$px + $side * 0.24}]
                rect metal1 [expr {min($inner, $outer)}] [expr {$ty - 0.08}] [expr {max($inner, $outer)}] [expr {$ty + 0.08}]
            } else {
                rect metal1 [expr {min($tx, $px) - 0.24}] [expr {$ty - 0.15}] [expr {max($tx, $px) + 0.24}] [expr {$ty + 0.15}]
            }
            pad via1 $px $ty
            pad via2 $px $ty
            dict set result $term [list $px $px $ty]
        }
        # gate: the generator's metal2 stem carried straight up
        lassign [dict get $t G] gx gy
        set gy2 [expr {$gy + 0.8}]
        rect metal2 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] $gy2
        pad via2 $gx $gy2
        # the generator's lower gate via alone is below the metal2 area
        pad metal2 $gx [expr {2 * [lindex [dict get $t D] 1] - $gy}]
        dict set result G [list $gx $gx $gy2]
    } else {
        # via columns at 80% keep the metal2 strips clear of the gate bars
        set t [device $inst $type $x $y w $w l $l nf $nf conn_gates 1 viasrc 80 viadrn 80 {*}$args]
        set result [dict create bbox [dict get $t bbox]]
        lassign [dict get $t D0] x0 yc
        set pitch [expr {[lindex [dict get $t S1] 0] - $x0}]
        set xs {}
        for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$x0 + $i * $pitch}] }
        set dy [expr {$w / 4.0}]
        foreach {term y0 first} [list D [expr {$yc + $dy}] 0 S [expr {$yc - $dy}] 1] {
            wire metal3 [lindex $xs 0] $y0 [lindex $xs end] $y0 0.4
            for {set i $first} {$i <= $nf} {incr i 2} { via via2 [lindex $xs $i] $y0 }
            dict set result $term [list [lindex $xs 0] [lindex $xs end] $y0]
        }
        lassign [dict get $t G] gx gy
        rect via2 [expr {$gx - 0.3}] [expr {$gy - 0.1}] [expr {$gx + 0.3}] [expr {$gy + 0.1}]
        dict set result G [list $gx $gx $gy]
    }

    # ring tap on its left side, level with the channel. a via on the bottom
    # side joins the gate bar in the flattened extraction
    if {[dict exists $t B]} {
        set margin [expr {[string match *pmos $type] ? 0.77 : 0.46}]
        set bx [expr {[lindex [dict get $t bbox] 0] + $margin}]
        set by [expr {([lindex [dict get $t bbox] 1] + [lindex [dict get $t bbox] 3]) / 2.0}]
        foreach layer {via1 via2} {
            rect $layer [expr {$bx - 0.13}] [expr {$by - 0.3}] [expr {$bx + 0.13}] [expr {$by + 0.3}]
        }
        dict set result B [list $bx $bx $by]
    }
    return $result
}

# bus: one metal3 track a net, metal4 drops from terminals. a track that comes
# within spacing of another net's stops the script

proc track {net y x1 x2 {width 0.4}} {
    global tracks segments
    foreach other $segments {
        lassign $other onet oy ox1 ox2 ohalf
        if {$onet ne $net && abs($oy - $y) < $width / 2.0 + $ohalf + 0.21 && $ox1 < max($x1, $x2) + 0.61 && min($x1, $x2) < $ox2 + 0.61} {
            error "track of $net at $y meets the track of $onet at $oy"
        }
    }
    lappend segments [list $net $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] [expr {$width / 2.0}]]
    dict set tracks $net [list $y $x1 $x2]
    wire metal3 $x1 $y $x2 $y $width
}

# every metal4 drop is kept, and one that comes within spacing of another
# net's drop stops the script

# a cell's bus starts empty
proc new_bus {} {
    global tracks segments drops jogs
    set tracks [dict create]
    set segments {}
    set drops {}
    set jogs [dict create]
}
new_bus

proc clash {net x y1 y2} {
    global drops
    foreach other $drops {
        lassign $other onet ox oy1 oy2
        # a drop of the same net must sit exactly on it or clear it, to avoid notches
        set dx [expr {abs($ox - $x)}]
        if {$dx < 0.61 && ($onet ne $net || $dx > 0.001) && $oy1 < $y2 + 0.21 && $y1 < $oy2 + 0.21} {
            return $other
        }
    }
    return ""
}

# a drop from metal3 at (x, y) to the net's track; with bottom 0 the lower end
# is left to a stack that brings its own metal4
proc drop {net x y {bottom 1}} {
    global tracks jogs
    riser $net $x $y [lindex [dict get $tracks $net] 0] $bottom
    if {[dict exists $jogs $net]} { jog $x {*}[dict get $jogs $net] }
}

# a net that runs on metal2 under a vss track is reached from a landing pad
# beside that track
proc jog {x land line} {
    via via2 $x $land
    wire metal2 $x $land $x $line
}

# metal4 from one metal3 point to another
proc riser {net x y ty {bottom 1}} {
    global drops
    set y1 [expr {min($y, $ty) - 0.2}]
    set y2 [expr {max($y, $ty) + 0.2}]
    set other [clash $net $x $y1 $y2]
    if {$other ne ""} {
        error "metal4 of $net at ($x, $y) meets the metal4 of [lindex $other 0] at [lindex $other 1]"
    }
    lappend drops [list $net $x $y1 $y2]
    if {$bottom} { via via3 $x $y }
    via via3 $x $ty
    wire metal4 $x $y $x $ty
}

# first x of a list where a drop of net from y finds room
proc free_x {net xs y} {
    global tracks
    set ty [lindex [dict get $tracks $net] 0]
    set y1 [expr {min($y, $ty) - 0.2}]
    set y2 [expr {max($y, $ty) + 0.2}]
    foreach x $xs {
        if {[clash $net $x $y1 $y2] eq ""} { return $x }
    }
    error "no room for a drop of $net at $y from [lindex $xs 0] to [lindex $xs end]"
}

# candidate x from x1 towards x2, 0.35 um apart
proc span {x1 x2} {
    set step [expr {$x2 >= $x1 ? 0.35 : -0.35}]
    set count [expr {int(abs($x2 - $x1) / 0.35)}]
    set xs {}
    for {set i 0} {$i <= $count} {incr i} { lappend xs [expr {$x1 + $i * $step}] }
    return $xs
}

# metal4 pin stub from the net's track up to the top edge
proc stub {net x top} {
    global tracks drops
    set ty [lindex [dict get $tracks $net] 0]
    set other [clash $net $x [expr {$ty - 0.2}] $top]
    if {$other ne ""} { error "pin $net at $x meets the drop of [lindex $other 0]" }
    lappend drops [list $net $x [expr {$ty - 0.2}] $top]
    via via3 $x $ty
    rect metal4 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] $top
    pin $net metal4 $x [expr {$top - 0.2}]
}

proc pin {net layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
    select area label
    port make
}

# substrate or well tie strip, metal1 on top
proc tie {type x1 y1 x2 y2} {
    rect [string map {cont ""} $type] $x1 $y1 $x2 $y2
    rect $type [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
# candidate x around a point, nearest first
proc amp_near {x reach} {
    set xs [list $x]
    for {set d 0.35} {$d <= $reach + 1e-6} {set d [expr {$d + 0.35}]} {
        lappend xs [expr {$x + $d}] [expr {$x - $d}]
    }
    return $xs
}

# a metal3 point taken to its track, over a short metal3 jog where needed
proc amp_jog {net x y xs} {
    set dx [free_x $net $xs $y]
    if {abs($dx - $x) > 1e-6} { wire metal3 $x $y $dx $y 0.4 }
    drop $net $dx $y
}

# multi-finger mos with its terminals on tracks (nets in D G S B order)
proc amp_mos {inst type x y w l nf nets} {
    set m [mos $inst $type $x $y $w $l $nf guard 1]
    lassign [dict get $m bbox] x1 y1 x2 y2
    lassign $nets drain gate source bulk
    lassign [dict get $m B] bx bx2 by
    amp_jog $bulk $bx $by [span $bx [expr {$x2 - 1}]]
    foreach term {D S} net [list $drain $source] {
        lassign [dict get $m $term] sx1 sx2 sy
        amp_jog $net $sx1 $sy [span $sx1 $sx2]
    }
    lassign [dict get $m G] gx gx2 gy
    amp_jog $gate $gx $gy [concat [span $gx [expr {$x1 + 1}]] [span $gx [expr {$x2 - 1}]]]
    return $m
}

# single-finger mos on a shared well or tie strip, pads taken outward
proc amp_single {inst type x y w l nets} {
    set m [mos $inst $type $x $y $w $l 1 guard 0]
    lassign $nets drain gate source
    lassign [dict get $m D] dx dx2 dy
    amp_jog $drain $dx $dy [span $dx [expr {$dx - 1.4}]]
    lassign [dict get $m S] sx sx2 sy
    amp_jog $source $sx $sy [span $sx [expr {$sx + 1.4}]]
    lassign [dict get $m G] gx gx2 gy
    amp_jog $gate $gx $gy [amp_near $gx 1.4]
    return $m
}

# straight resistor strips at 1.62 um, where neighbouring rings share a side,
# joined head to head on metal2; the ends go to tracks and the ring to vss.
# returns the x of the next group
proc amp_strips {type x count length first last} {
    set heads {}
    for {set i 0} {$i < $count} {incr i} {
        set r [device ${type}_[string map {. p} $x]_$i $type [expr {$x + $i * 1.62}] 1 w 0.5 l $length bar 0]
        lappend heads [list [dict get $r R1] [dict get $r R2]]
        if {$i == 0} { set bulk [dict get $r B] }
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set side [expr {$i % 2 ? 0 : 1}]
        lassign [lindex $heads $i $side] ax ay
        lassign [lindex $heads [expr {$i + 1}] $side] bx by
        wire metal2 $ax $ay $bx $by 0.4
    }
    lassign [lindex $heads 0 0] ax ay
    stack $ax $ay 2 3
    amp_jog $first $ax $ay [span $ax [expr {$ax - 1.5}]]
    lassign [lindex $heads end [expr {$count % 2}]] bx by
    stack $bx $by 2 3
    amp_jog $last $bx $by [span $bx [expr {$bx + 1.5}]]
    lassign $bulk bx by
    stack $bx $by 1 3
    amp_jog vss $bx $by [span $bx [expr {$bx + $count * 1.62}]]
    return [expr {$x + $count * 1.62 + 3}]
}

# mim with its top plate strapped on metal6 to the left, bottom plate tabbed
# on metal5 to the right, both dropped on metal4 from the gaps beside it
proc amp_mim {inst side x y top bottom} {
    set extra [expr {$side > 30 ? {lmax 75 wmax 75} : {}}]
    set c [device $inst cap_cmim $x $y w $side l $side {*}$extra]
    lassign [dict get $c bbox] x1 y1 x2 y2
    lassign [dict get $c C1] tx ty
    set xb [free_x $bottom [span [expr {$x2 + 1.4}] [expr {$x2 + 4.2}]] $ty]
    rect metal5 $x2 [expr {$ty - 0.5}] [expr {$xb + 0.5}] [expr {$ty + 0.5}]
    stack $xb $ty 4 5
    drop $bottom $xb $ty 0
    set xt [free_x $top [span [expr {$x1 - 2}] [expr {$x1 - 4.6}]] $ty]
    wire metal6 $tx $ty $xt $ty 2.0
    stack $xt $ty 4 6
    drop $top $xt $ty 0
}

# p+ ring of tie strips
proc amp_ring {x1 y1 x2 y2} {
    tie hvpsubdiffcont $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tie hvpsubdiffcont $x1 [expr {$y2 - 0.6}] $x2 $y2
    tie hvpsubdiffcont $x1 $y1 [expr {$x1 + 0.6}] $y2
    tie hvpsubdiffcont [expr {$x2 - 0.6}] $y1 $x2 $y2
}

# metal1 tie point taken up to metal3
proc amp_tap {net x y reach} {
    via via1 $x $y 0.15
    via via2 $x $y
    amp_jog $net $x $y [amp_near $x $reach]
}

proc draw_amp {} {
    set width 266
    set top 192

    # bus, supplies 2 um wide
    track vss 170 0 $width 2.0
    track vdd 172.4 0 $width 2.0
    set y 174.4
    # comp kept away from drive's track, because comp sits on 4.7 pF and any
    # coupling between them loads drive in high gain
    foreach net {casc1 fold drive load out comp_en_b hold_bias comp vbn nbias_top
            vbp_ref vcp vbp casc_ref vcp1 vbc ibias in comp_en hold_gate} {
        switch $net {
            in { track $net $y 0 62 }
            out { track $net $y 200 $width }
            comp_en - hold_gate { track $net $y 150 $width }
            default { track $net $y 0 $width }
        }
        set y [expr {$y + 0.8}]
    }
    foreach {net x} {vss 3 in 5 vss 7 vdd 12 ibias 16 comp_en_b 20 out 260} {
        stub $net $x $top
    }
    foreach net {fold drive vbn vbc casc1 load comp vcp vcp1} {
        set ty [lindex [dict get $::tracks $net] 0]
        box 40um ${ty}um 40um ${ty}um
        label $net c metal3
    }

    # mims over everything
    amp_mim xc1 63.5 5 0 vbn vss
    amp_mim xc9 63.5 79.7 0 vbn vss
    amp_mim xc10 63.5 154.4 0 vbn vss
    amp_mim xc4 30 229.1 0 vcp vdd
    amp_mim xc5 30 229.1 33.2 ibias vss
    amp_mim xc2 60 5 67 vbp vdd
    amp_mim xc3 60 76.2 67 vcp1 vdd
    amp_mim xc11 57.7 147.4 67 vbc vss
    amp_mim xc7 6.5 216.3 67 drive vss
    amp_mim xc12 57.7 5 131 vbc vss
    amp_mim xc6 56 73.9 131 comp vss

    # bias resistors
    set x 6
    foreach {count length first last} {
        2 29 vdd casc_ref
        2 51 ibias nbias_top
        20 95 nbias_top vbn
        1 95 vbp_ref vcp
        20 96 vbp_ref vbp
    } {
        set x [amp_strips rppd $x $count $length $first $last]
    }
    amp_strips rhigh $x 4 85 ibias vbc

    # input device in its p+ ring, cascode beside it
    foreach index {1 2 3 4} y {153 138 123 108} {
        amp_mos xm1_$index sg13_hv_pmos 4 $y 10 0.5 60 {casc1 in vdd vdd}
    }
    amp_ring 1 105 61.5 168.2
    amp_tap vss 30 167.9 3
    amp_mos xm2 sg13_hv_pmos 66 153 10 0.5 40 {fold vcp1 casc1 vdd}

    # fold sink rows and fold cascode
    foreach index {1 2 3 4} y {153 138 123 108} {
        amp_mos xm3_$index sg13_hv_nmos 108 $y 9.96 4 22 {fold vbn vss vss}
    }
    amp_mos xm4 sg13_hv_nmos 211 153 10 2 20 {drive vbc fold vss}

    # load, follower and its source
    amp_mos xm6 sg13_hv_pmos 212 138 10 1 20 {drive vcp load vdd}
    amp_mos xm5 sg13_hv_pmos 246 138 10 2 6 {load vbp vdd vdd}
    amp_mos xm7 sg13_hv_pmos 211 123 10 0.4 60 {vss drive out out}
    amp_mos xm8 sg13_hv_pmos 211 108 10 2 8 {out vbp_ref vdd vdd}

    # bias references
    amp_mos xmb1 sg13_hv_nmos 66 138 8 4 2 {nbias_top nbias_top vss vss}
    amp_mos xmb3 sg13_hv_nmos 80 123 8 4 2 {vcp vbn vss vss}
    amp_mos xmb5 sg13_hv_nmos 94 108 8 4 2 {vcp1 vbn vss vss}

    # single-finger pmos on one well
    rect nwell 158 74 184 92
    tie hvnsubdiffcont 159 75.5 183 76.1
    amp_tap vdd 180 75.8 3
    set x 160
    foreach {inst w l nets} {
        xmb2 4 2 {vbp_ref vbp_ref vdd}
        xmb4 10 0.5 {vcp1 vcp1 casc_ref}
        xm10 2 0.4 {comp_en comp_en_b vdd}
        xmh2 3 2 {hold_bias hold_bias vdd}
        xmh3 0.3 2 {hold_gate hold_bias vdd}
    } {
        amp_single $inst sg13_hv_pmos $x 78 $w $l $nets
        set x [expr {$x + $l + 3}]
    }

    # hold sink, long and narrow, on its own tie strip
    amp_single xmh1 sg13_hv_nmos 140 95 0.3 100 {hold_bias vbn vss}
    tie hvpsubdiffcont 139 93.4 242 94
    amp_tap vss 200 93.7 3

    # switch gate inverter
    tie hvpsubdiffcont 181 60.4 200.4 61
    amp_tap vss 200 60.7 0
    amp_single xm11 sg13_hv_nmos 183 62 1 0.45 {comp_en comp_en_b vss}

    # compensation switch, nmos and pmos side by side with their drive and
    # comp strips joined in metal3. drive rises on xc7's own drop, and every
    # other drop keeps 2 um or more from it, so the switch adds no wire beside drive
    set n [mos xm9 sg13_hv_nmos 205 56 3 0.45 4 guard 1]
    set p [mos xm12 sg13_hv_pmos 215 56 3 0.4 4 guard 1]
    lassign [dict get $n S] nx1 nx2 drive_y
    lassign [dict get $n D] nx1 nx2 comp_y
    lassign [dict get $p S] px1 px2
    wire metal3 $nx2 $drive_y $px1 $drive_y 0.4
    wire metal3 $nx2 $comp_y $px1 $comp_y 0.4
    drop drive 214.3 $drive_y
    drop comp 205.6 $comp_y
    lassign [dict get $n B] bx bx2 by
    amp_jog vss $bx $by [list 207.7]
    lassign [dict get $p B] bx bx2 by
    amp_jog vdd $bx $by [list 219.05]
    lassign [dict get $n G] gx gx2 gy
    amp_jog comp_en $gx $gy [list $gx]
    lassign [dict get $p G] gx gx2 gy
    amp_jog comp_en_b $gx $gy [list 219.75]

    # comp hold under the switch, joined to its strips by short risers.
    # xmh4 is drawn with drive on its left terminal, next to xmh5's
    set h5 [mos xmh5 sg13_hv_nmos 209.5 50 0.3 2 1 guard 0]
    lassign [dict get $h5 D] cx cx2 hy
    lassign [dict get $h5 S] sx
    lassign [dict get $h5 G] g5x g5x2 g5y
    set h4 [mos xmh4 sg13_hv_nmos [expr {$sx + 1.2}] 50 0.3 2 1 guard 0]
    lassign [dict get $h4 D] dx
    lassign [dict get $h4 S] hx
    lassign [dict get $h4 G] g4x g4x2 g4y
    wire metal3 $sx $hy $dx $hy 0.3
    riser drive [expr {($sx + $dx) / 2.0}] $hy $drive_y
    riser comp $cx $hy $comp_y
    wire metal3 $hx $hy $hx $g4y 0.3
    wire metal3 $g5x $g4y 223 $g4y 0.3
    drop hold_gate 223 $g4y
}
# slice switches and gain logic: nmos row, channel, pmos row
proc draw_switches {} {
    global tracks jogs switch_rows

    set pitch 11.0
    set logic_x [expr {20 * $pitch + 1}]
    set logic_pitch 5.0
    set right [expr {$logic_x + 10 * $logic_pitch + 1}]
    set p_y 23.5
    set top 31.5
    # fb below the nmos row and above the pmos row, so its drops run away from
    # the drops of cf_end and rf_end instead of beside them
    set fb_low -2.6
    set fb_high 30.3
    set fb_land [expr {$fb_high - 1.2}]

    # channel rows, n gates below the p gates. vss runs between fb and vhold,
    # whose movement the nineteen held plates would carry into in
    set rows {slice_en hold_en fb vss vhold local_a local_b vdd low_gain nor1 comp_en_b
        comp_en nand1 nor2 high_gain}
    set row_y [dict create]
    set y 4.5
    foreach row $rows {
        dict set row_y $row $y
        set y [expr {$y + 0.9}]
    }
    # the p gates' lines above the pmos row, so that their drops leave the row upwards as
    # the n gates' drops do, and run beside no drop of a unit's end
    dict set row_y slice_en_b 27.8
    dict set row_y hold_en_b 28.45
    set switch_rows $row_y
    foreach net {slice_en hold_en vss vhold vdd slice_en_b hold_en_b} {
        track $net [dict get $row_y $net] -4 [expr {$right + 3}]
    }
    track fb_low $fb_low -4 [expr {$right + 1.5}]

    # every unit-end riser leaves the strip across the upper fb line, so that line
    # runs on metal2 under a vss track, and the p drops of fb land below it
    track vss $fb_high -2.5 [expr {$right + 0.6}] 0.8
    dict set tracks vss [list [dict get $row_y vss] -4 [expr {$right + 3}]]
    wire metal2 -1 $fb_high [expr {$right + 1.5}] $fb_high 0.4
    dict set tracks fb_high [list $fb_land -1 [expr {$right + 1.5}]]
    dict set jogs fb_high [list $fb_land $fb_high]
    foreach net {low_gain nor1 comp_en_b comp_en nand1 nor2 high_gain} {
        track $net [dict get $row_y $net] [expr {$logic_x - 0.5}] [expr {$right + 3}]
    }

    # substrate tie under the nmos row, n-well and its tie under the pmos row
    tie hvpsubdiffcont -1 -1.5 $right -0.9
    rect nwell -1.9 [expr {$p_y - 3.2}] [expr {$right + 0.9}] [expr {$p_y + 3.4}]
    tie hvnsubdiffcont -1 [expr {$p_y - 2.4}] $right [expr {$p_y - 1.8}]

    # slices: rf switch, cf switch, cf hold
    for {set k 1} {$k <= 20} {incr k} {
        set x [expr {($k - 1) * $pitch}]
        track rf_end$k [dict get $row_y local_a] $x [expr {$x + 9.7}]
        track cf_end$k [dict get $row_y local_b] $x [expr {$x + 9.7}]
        if {$k == 1} {
            set gates {vdd vss vdd vss vss vdd}
        } else {
            set gates {slice_en slice_en_b slice_en slice_en_b hold_en hold_en_b}
        }
        set devices [list \
            XM1 sg13_hv_nmos 0.5 0.45 rf_end$k fb \
            XM2 sg13_hv_pmos 0.5 0.4 rf_end$k fb \
            XM3 sg13_hv_nmos 2 0.45 cf_end$k fb \
            XM4 sg13_hv_pmos 2 0.4 cf_end$k fb \
            XM5 sg13_hv_nmos 1.4 0.45 cf_end$k vhold \
            XM6 sg13_hv_pmos 1.4 0.4 cf_end$k vhold]
        set column 0
        foreach {name type w l drain source} $devices gate $gates {
            set slot [expr {$x + 0.5 + 3.0 * ($column / 2)}]
            if {[string match *pmos $type]} {
                set m [mos ${name}_$k $type [expr {$slot - 0.62}] $p_y $w $l 1]
            } else {
                set m [mos ${name}_$k $type $slot 0 $w $l 1]
                set below $m
            }
            foreach term {D S G} net [list $drain $source $gate] {
                lassign [dict get $m $term] tx - ty
                # source and drain drops of a pair on one x; the pmos pads are wide enough
                if {$term ne "G"} { set tx [lindex [dict get $below $term] 0] }
                if {$net eq "fb"} { set net [expr {[string match *pmos $type] ? "fb_high" : "fb_low"}] }
                if {$k == 1 && $term eq "G" && [string match *nmos $type]} {
                    # the held slice's n gates go to the side, clear of the p gates' drops
                    wire metal3 $tx $ty [expr {$slot + 2.08}] $ty
                    set tx [expr {$slot + 2.08}]
                }
                drop $net $tx $ty
            }
            incr column
        }
        riser rf_end$k [expr {$x + 8.7}] [dict get $row_y local_a] $top
        riser cf_end$k [expr {$x + 9.5}] [dict get $row_y local_b] $top
        pin rf_end$k metal4 [expr {$x + 8.7}] $top
        pin cf_end$k metal4 [expr {$x + 9.5}] $top
        tie_drops [expr {$x + 10.3}] $p_y
    }

    # gain logic: n and p columns staggered so their drops miss
    set logic {
        XM11 sg13_hv_nmos 1 low_gain high_gain vss      XM10 sg13_hv_pmos 2 low_gain high_gain vdd
        XM14 sg13_hv_nmos 1 comp_en_b low_gain vss     XM12 sg13_hv_pmos 4 nor1 low_gain vdd
        XM15 sg13_hv_nmos 1 comp_en_b slice_en vss     XM13 sg13_hv_pmos 4 comp_en_b slice_en nor1
        XM17 sg13_hv_nmos 1 comp_en comp_en_b vss      XM16 sg13_hv_pmos 2 comp_en comp_en_b vdd
        XM20 sg13_hv_nmos 2 slice_en_b low_gain nand1  XM18 sg13_hv_pmos 2 slice_en_b low_gain vdd
        XM21 sg13_hv_nmos 2 nand1 comp_en vss          XM19 sg13_hv_pmos 2 slice_en_b comp_en vdd
        XM23 sg13_hv_nmos 2 slice_en slice_en_b vss    XM22 sg13_hv_pmos 4 slice_en slice_en_b vdd
        XM26 sg13_hv_nmos 1 hold_en low_gain vss       XM24 sg13_hv_pmos 4 nor2 low_gain vdd
        XM27 sg13_hv_nmos 1 hold_en slice_en vss       XM25 sg13_hv_pmos 4 hold_en slice_en nor2
        XM29 sg13_hv_nmos 2 hold_en_b hold_en vss      XM28 sg13_hv_pmos 4 hold_en_b hold_en vdd
    }
    set column 0
    foreach {nname ntype nw ndrain ngate nsource pname ptype pw pdrain pgate psource} $logic {
        set x [expr {$logic_x + $column * $logic_pitch}]
        set m [mos $nname $ntype $x 0 $nw 0.45 1]
        foreach term {D S G} net [list $ndrain $nsource $ngate] {
            lassign [dict get $m $term] tx - ty
            drop $net $tx $ty
        }
        set m [mos $pname $ptype [expr {$x + 2.0}] $p_y $pw 0.4 1]
        foreach term {D S G} net [list $pdrain $psource $pgate] {
            lassign [dict get $m $term] tx - ty
            drop $net $tx $ty
        }
        incr column
    }
    tie_drops [expr {$right - 0.3}] $p_y

    riser fb [expr {$right + 1.5}] $fb_low $fb_land
    jog [expr {$right + 1.5}] $fb_land $fb_high

    # upper vss track onto the vss row
    riser vss -2.2 [dict get $row_y vss] $fb_high

    # ports, on the channel's left end
    pin fb metal3 -4 $fb_low
    foreach net {vdd vss vhold} {
        pin $net metal3 -4 [lindex [dict get $tracks $net] 0]
    }
    foreach net {vdd vss high_gain comp_en_b} {
        pin $net metal3 [expr {$right + 3}] [lindex [dict get $tracks $net] 0]
    }
}

# the two tie strips to vss and vdd
proc tie_drops {x p_y} {
    stack $x -1.2 1 3
    drop vss $x -1.2
    set y [expr {$p_y - 2.1}]
    stack $x $y 1 3
    drop vdd $x $y
}
# a column of MIMs in parallel, both plates landed on metal4 below the
# first: the top plate under its centre, the bottom plate off its right side
proc cap_column {name count size x y gap} {
    set pitch [expr {$size + 1.2 + $gap}]
    for {set i 0} {$i < $count} {incr i} {
        set t [device $name$i cap_cmim $x [expr {$y + $i * $pitch}] w $size l $size lmax 75 wmax 75]
        lassign [dict get $t bbox] x1 y1 x2 y2
        lassign [dict get $t C1] cx cy
        if {$i > 0} {
            rect metal5 [expr {$cx - 2}] [expr {$y1 - $gap - 0.1}] [expr {$cx + 2}] [expr {$y1 + 0.1}]
            rect metal6 [expr {$cx - 2}] [expr {$y1 - $gap - 1}] [expr {$cx + 2}] [expr {$y1 + 1}]
        } else {
            set first [list $x1 $y1 $x2 $cx $cy]
        }
    }
    lassign $first x1 y1 x2 cx cy
    set top_y [expr {$y1 - 3.0}]
    rect metal6 [expr {$cx - 1}] [expr {$top_y - 1}] [expr {$cx + 1}] [expr {$y1 + 1}]
    stack $cx $top_y 3 6
    set bottom_x [expr {$x2 + 1.5}]
    set bottom_y [expr {$y1 - 5.0}]
    rect metal5 [expr {$x2 - 0.1}] [expr {$bottom_y - 0.4}] [expr {$bottom_x + 0.4}] [expr {$y1 + 2}]
    stack $bottom_x $bottom_y 3 5
    return [list $cx $top_y $bottom_x $bottom_y]
}
# row positions from the bottom, rp one in three and mirrored about the centre
proc fb_row_order {} {
    set rp {2 5 8 11 14 17 20 23 26 29}
    set rf {}
    for {set p 1} {$p <= 30} {incr p} {
        if {$p ni $rp} { lappend rf $p }
    }
    # high-gain unit next to the centre, the others outward from it
    set rf [lsort -command {apply {{a b} {
        set da [expr {abs($a - 15.6)}]; set db [expr {abs($b - 15.6)}]
        expr {$da < $db ? -1 : ($da > $db ? 1 : 0)}
    }}} $rf]
    set order [dict create]
    set k 1
    foreach p $rf { dict set order $p [list rf $k]; incr k }
    set k 1
    foreach p $rp { dict set order $p [list rp $k]; incr k }
    return $order
}

# metal4 from a point straight down to the bottom edge, with its pin there
proc lead {net x y {label 1}} {
    global drops edge unit_pins
    if {$label} { dict set unit_pins $net $x }
    lappend drops [list $net $x [expr {$edge - 0.2}] [expr {$y + 0.2}]]
    via via3 $x $y
    rect metal4 [expr {$x - 0.15}] $edge [expr {$x + 0.15}] [expr {$y + 0.2}]
    if {$label} { pin $net metal4 $x [expr {$edge + 0.15}] }
}

# one unit row: stack, tie, gate resistor and its decoupling mim. a dummy
# row has only the stack and tie, with every stripe and the gates on the tie
proc fb_row {name y kind a b gate} {
    global lines row_x

    # stack and n-well tie
    set x $row_x
    rect nwell $x $y [expr {$x + 53.5}] [expr {$y + 5.0}]
    tie hvnsubdiffcont [expr {$x + 1.0}] [expr {$y + 1.0}] [expr {$x + 52.5}] [expr {$y + 1.6}]
    set m [device x${name}_m sg13_hv_pmos [expr {$x + 1.5}] [expr {$y + 3.0}] w 0.3 l 9.4 nf 5 \
        conn_gates 1 guard 0 botc 0 viasrc 0 viadrn 0]
    set stripes {D0 S1 D2 S3 D4 S4}
    set sy [lindex [dict get $m D0] 1]
    set py [expr {$y + 2.8}]
    foreach term $stripes {
        set sx [lindex [dict get $m $term] 0]
        set bottom [expr {$kind eq "dummy" ? $y + 1.4 : $py}]
        rect metal1 [expr {$sx - 0.13}] $bottom [expr {$sx + 0.13}] [expr {$sy + 0.08}]
    }
    set tie_x [expr {$x + 52.2}]
    set tie_y [expr {$y + 1.3}]
    via via1 $tie_x $tie_y 0.15
    via via2 $tie_x $tie_y
    wire metal3 $tie_x $tie_y [dict get $lines vwell] $tie_y
    drop vwell [dict get $lines vwell] $tie_y
    if {$kind eq "dummy"} {
        # gate bar onto the first stripe
        set sx [lindex [dict get $m D0] 0]
        rect metal1 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] [expr {$sy + 0.475}]
        return
    }

    # stack ends
    set ax [lindex [dict get $m D0] 0]
    set bx [lindex [dict get $m S4] 0]
    foreach end [list $ax $bx] {
        pad via1 $end $py
        pad via2 $end $py
    }
    set line [dict get $lines $a]
    if {$a eq "pre"} {
        # pre passes under the in line on metal2, with vss over it
        wire metal2 $ax $py $line $py
        via via2 $line $py
        set shield [dict get $lines vss_left]
        rect metal3 [expr {$shield - 0.2}] [expr {$py - 0.3}] [expr {[dict get $lines in] + 0.5}] [expr {$py + 0.3}]
        via via3 $shield $py
    } else {
        wire metal3 $ax $py $line $py
    }
    drop $a $line $py
    set line [dict get $lines $b]
    if {[string match rf_end* $b] && $b ne "rf_end1"} {
        # an open end passes under the lines of rf_end1 and x on metal2, with vss over it
        set left [dict get $lines vss_right]
        set right [dict get $lines vss_shield]
        set step [expr {$right + 0.8}]
        wire metal2 $bx $py $step $py
        via via2 $step $py
        wire metal3 $step $py $line $py 0.4
        rect metal3 [expr {$left - 0.2}] [expr {$py - 0.3}] [expr {$right + 0.2}] [expr {$py + 0.3}]
        foreach shield [list $left $right] { via via3 $shield $py }
    } else {
        wire metal3 $bx $py $line $py
    }
    if {$b eq "x"} {
        drop x $line $py
    } else {
        lead $b $line $py
    }

    # gate resistor, strips joined head to head
    set r [device x${name}_r rhigh [expr {$x + 4.0}] [expr {$y + 7.5}] w 0.5 l 8.5 nx 40 bar 0]
    for {set i 0} {$i < 39} {incr i} {
        set head [expr {$i % 2 ? "R2" : "R1"}]
        lassign [dict get $r ${head}_$i] x1 hy
        set x2 [lindex [dict get $r ${head}_[expr {$i + 1}]] 0]
        rect metal2 [expr {$x1 - 0.18}] [expr {$hy - 0.185}] [expr {$x2 + 0.18}] [expr {$hy + 0.185}]
    }
    lassign [dict get $r R2_0] fx fy
    stack $fx $fy 2 3
    set line [dict get $lines $gate]
    wire metal3 $fx $fy $line $fy
    drop $gate $line $fy
    lassign [dict get $r bbox] rx1 ry1 rx2 ry2
    set tx [expr {$rx1 + 0.46}]
    set ty [expr {($ry1 + $ry2) / 2.0}]
    foreach layer {via1 via2} {
        rect $layer [expr {$tx - 0.13}] [expr {$ty - 0.3}] [expr {$tx + 0.13}] [expr {$ty + 0.3}]
    }
    set line [dict get $lines vss_left]
    wire metal3 $tx $ty $line $ty
    drop vss $line $ty

    # gate_local: stack gate bar, far resistor end, mim top
    lassign [dict get $m G] gx gy
    rect via2 [expr {$gx - 0.3}] [expr {$gy - 0.1}] [expr {$gx + 0.3}] [expr {$gy + 0.1}]
    lassign [dict get $r R2_39] ex ey
    stack $ex $ey 2 3
    set c [device x${name}_c cap_cmim [expr {$x + 56.0}] [expr {$y + 1.0}] w 16.3 l 16.3]
    lassign [dict get $c C1] cx cy
    wire metal3 $gx $gy $gx $cy
    wire metal3 $ex $ey $gx $ey
    set sx [expr {$x + 54.0}]
    wire metal3 $gx $cy $sx $cy
    wire metal6 $cx $cy $sx $cy 2.0
    stack $sx $cy 3 6

    # mim bottom on the right vss line
    set line [dict get $lines vss_right]
    lassign [dict get $c C2] bx by
    rect metal5 [expr {$bx - 0.5}] [expr {$by - 0.5}] [expr {$line + 0.4}] [expr {$by + 0.5}]
    stack $line $by 4 5
    drop vss $line $by
}

# one mim of the array with its bottom tab to the right gap and its top tab
# to the left gap, each onto that net's line
proc fb_mim {name cx cy length top bottom} {
    set c [device x$name cap_cmim [expr {$cx - 6.35}] [expr {$cy - $length / 2.0 - 0.6}] w 11.5 l $length]
    set right [expr {$cx + 6.35}]
    set ty [expr {$cy + 3.5}]
    set by [expr {$cy - 3.5}]

    # the high-gain plate's line runs beside pre, with a free slot on its other side
    if {$bottom eq "cf_end1"} { dict set ::used "$right 3" 1 }
    set bx [slot_of $right $bottom {pre 5 vss 6 cf_end1 4}]
    rect metal5 [expr {$right - 0.5}] [expr {$by - 0.5}] [expr {$bx + 0.4}] [expr {$by + 0.5}]
    stack $bx $by 4 5
    if {[string match cf_end* $bottom]} {
        lead $bottom $bx $by
    } else {
        drop $bottom $bx $by
    }

    set tx [slot_of [expr {$cx - 6.35 - 14.3}] $top {in 7 vss 8 x 9}]
    wire metal6 [expr {$cx - 3.0}] $ty $tx $ty 2.0
    stack $tx $ty 3 6
    drop $top $tx $ty
}

# line x in the gap that starts at a plate's right edge; cf_end lines take
# the first free slots, then pre, vss, in, vss, x
proc slot_of {gap net fixed} {
    global used
    if {[dict exists $fixed $net]} {
        set slot [dict get $fixed $net]
    } else {
        set slot 0
        while {[dict exists $used "$gap $slot"]} { incr slot }
        dict set used "$gap $slot" 1
    }
    return [expr {$gap + 1.0 + 1.3 * $slot}]
}

proc draw_fb_units {} {
    global lines edge used row_x

    # tracks and pins along the bottom edge
    set edge 0.0
    set x0 128.5
    set y0 19.0
    set x1 0.5
    set x2 [expr {$x0 + 27 * 8 + 11.0}]
    foreach {net y} {in 13 vss 11.5 vwell 7 vgf 5.5 vgp 4} {
        track $net $y $x1 $x2
    }

    # pre and x run on metal2 under vss, because every unit end and plate
    # node leaves the array across them. their drops land on pads between the tracks
    foreach {net y land x} {pre 10 10.8 10.5 x 8.5 9.25 12.0} {
        wire metal2 [expr {$x - 0.2}] $y $x2 $y 0.3
        track vss $y [expr {$x + 0.75}] [expr {$x2 + 0.3}] 0.6
        dict set ::tracks $net [list $land $x $x2]
        dict set ::jogs $net [list $land $y]
        lead $net $x $y
        via via2 $x $y
    }
    dict set ::tracks vss [list 11.5 $x1 $x2]

    # the shields join the vss track past the right end. left alone they float
    # and relay pre into the unit ends and plate nodes that cross them
    rect metal3 $x2 8.2 [expr {$x2 + 0.6}] 11.7
    foreach {net x} {vgp 1.5 vgf 3.0 vwell 4.5 vss 5.5 in 7.5} {
        lassign [dict get $::tracks $net] ty
        lead $net $x $ty
    }
    # a second vss stub, so the in pin has vss on both sides
    lead vss 9.5 11.5 0

    # unit rows: lines left and right of the rows
    set row_x 21.5
    # the high-gain unit's end joins pre through its closed switch, so its line
    # keeps vwell and x beside it and a vss line between it and the open ends of
    # the other units, which reach in through their own units
    set lines [dict create in 19.5 vss_left 18.5 pre 17.5 vss_gate 16.5 vgf 15.5 vgp 14.5 \
        vss_right 96.5 vwell 97.8 rf_end1 99.1 x 100.5 vss_shield 101.8]
    for {set k 2} {$k <= 20} {incr k} { dict set lines rf_end$k [expr {103.1 + 1.3 * ($k - 2)}] }
    fb_row dummy_bottom 16.0 dummy {} {} {}
    set order [fb_row_order]
    for {set p 1} {$p <= 30} {incr p} {
        lassign [dict get $order $p] kind k
        set y [expr {22.5 + 20.0 * ($p - 1)}]
        if {$kind eq "rf"} {
            fb_row rf$k $y unit in rf_end$k vgf
        } else {
            fb_row rp$k $y unit pre x vgp
        }
    }
    fb_row dummy_top [expr {22.5 + 20.0 * 30}] dummy {} {} {}
    # vss between pre and the gate lines, which reach in through every unit's channel
    foreach line {vss_shield vss_gate} {
        drop vss [dict get $lines $line] [expr {22.5 + 20.0 * 30 + 4.0}]
    }

    # mim array: six by five units in a ring of dummies, cp point-symmetric
    set pattern {
        {P . . . P .}
        {. P . P . .}
        {P . F . . P}
        {. . P . P .}
        {. P . . . P}
    }
    set used [dict create]
    set cf 1
    set cp 1
    set cells {}
    for {set r 0} {$r < 7} {incr r} {
        for {set c 0} {$c < 8} {incr c} {
            set kind D
            if {$r > 0 && $r < 6 && $c > 0 && $c < 7} {
                set kind [lindex [lindex $pattern [expr {$r - 1}]] [expr {$c - 1}]]
            }
            lappend cells [list $r $c $kind [expr {abs($r - 3) + abs($c - 3.5)}]]
        }
    }
    # cf numbered outward from the centre
    set names [dict create]
    foreach cell [lsort -real -index 3 $cells] {
        lassign $cell r c kind
        if {$kind eq "F" || $kind eq "."} {
            dict set names "$r $c" [list cf$cf in cf_end$cf [expr {$cf == 1 ? 10.66 : 11.5}]]
            incr cf
        } elseif {$kind eq "P"} {
            dict set names "$r $c" [list cp$cp x pre 11.5]
            incr cp
        } else {
            dict set names "$r $c" [list dummy_${r}_$c vss vss 11.5]
        }
    }
    for {set r 0} {$r < 7} {incr r} {
        for {set c 0} {$c < 8} {incr c} {
            lassign [dict get $names "$r $c"] name top bottom length
            set cx [expr {$x0 + 27.0 * $c + 20.65}]
            set cy [expr {$y0 + 16.6 * $r + 6.35}]
            fb_mim $name $cx $cy $length $top $bottom
        }
    }

    # vss between the plate-node lines and pre in each gap, at the high-gain
    # plate's free slot in its own gap
    set top [expr {$y0 + 16.6 * 7 - 3.5}]
    for {set c 1} {$c < 7} {incr c} {
        set slot [expr {$c == 3 ? 3 : 4}]
        riser vss [expr {$x0 + 27.0 * $c + 27.0 + 1.0 + 1.3 * $slot}] $top [lindex [dict get $::tracks vss] 0] 0
    }

    # vss grid on topmetal1 between the rows and columns, so that no top
    # plate of cf faces one of cp unshielded
    for {set c 0} {$c < 7} {incr c} {
        set gx [expr {$x0 + 27.0 * ($c + 1) + 5.0}]
        wire metal6 $gx $y0 $gx $top 1.64
    }
    for {set r 0} {$r < 6} {incr r} {
        set gy [expr {$y0 + 16.6 * $r + 14.65}]
        wire metal6 [expr {$x0 + 27.0 + 5.0}] $gy [expr {$x0 + 27.0 * 7 + 5.0}] $gy 1.64
        for {set c 0} {$c < 7} {incr c} {
            set vx [expr {$x0 + 27.0 * ($c + 1) + 1.0 + 1.3 * 8}]
            wire metal6 [expr {$x0 + 27.0 * ($c + 1) + 5.0}] $gy $vx $gy 1.64
            stack $vx $gy 3 6
            drop vss $vx $gy
        }
    }

    # cx above the array
    set left [expr {$x0 + 27.0 * 2 + 14.3}]
    set bottom [expr {$y0 + 16.6 * 7 + 2.0}]
    set c [device xcx cap_cmim $left $bottom w 33.6 l 33.6 lmax 75 wmax 75]
    lassign [dict get $c C1] cx cy
    lassign [dict get $c C2] bx by
    set tx [expr {$x0 + 27.0 * 2 + 1.0 + 1.3 * 9}]
    wire metal6 $cx $cy $tx $cy 2.0
    stack $tx $cy 3 6
    drop x $tx $cy
    set vx [expr {$x0 + 27.0 * 4 + 1.0 + 1.3 * 6}]
    rect metal5 [expr {$bx - 0.5}] [expr {$by - 0.5}] [expr {$vx + 0.4}] [expr {$by + 0.5}]
    stack $vx $by 4 5
    drop vss $vx $by
}
# each block is its own cell with its own bus
proc block {cell script} {
    new_bus
    load $cell -silent
    uplevel #0 $script
    select top cell
    set box [box values]
    save $cell
    return $box
}

# an instance with the block's origin at x y
proc place {cell box x y} {
    lassign $box x1 y1
    box [format %.3fum [expr {$x + $x1}]] [format %.3fum [expr {$y + $y1}]] \
        [format %.3fum [expr {$x + $x1}]] [format %.3fum [expr {$y + $y1}]]
    getcell $cell
}

# metal4 between two pins of the same net, no vias
proc link {net x y1 y2} {
    global drops
    set other [clash $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    if {$other ne ""} { error "link of $net at $x meets the metal4 of [lindex $other 0] at [lindex $other 1]" }
    lappend drops [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    wire metal4 $x $y1 $x $y2 0.3
}

# a port label in the top cell, on a pad of its own metal
proc port_pin {net layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pin $net $layer $x $y
}

set amp_box [block preamp_amp draw_amp]
set switch_box [block fb_switches draw_switches]
set unit_pins [dict create]
set units_box [block fb_units draw_fb_units]

load core -silent
new_bus

# floorplan: amplifier, channel a, switches, channel b, feedback units
set amp_x 2.5
set switch_x 30.0
set switch_y 199.5
set amp_top 192.0
set switch_top [expr {$switch_y + 31.5}]
place preamp_amp $amp_box $amp_x 0

# channel a: amplifier to switches
# vdd between pre and comp_en_b, whose 3.3 V edge at a gain change would otherwise reach pre
track pre 193.0 10.5 [expr {$amp_x + 260}]
track comp_en_b 194.8 [expr {$amp_x + 20}] [expr {$switch_x + 275}]
track vss 195.7 [expr {$amp_x + 3}] [expr {$switch_x - 3.8}]
place fb_switches $switch_box $switch_x $switch_y

# channel b: switches to feedback units
set nets {}
for {set k 1} {$k <= 20} {incr k} {
    set column [expr {$switch_x + ($k - 1) * 11.0}]
    lappend nets [list rf_end$k [expr {$column + 8.7}] [dict get $unit_pins rf_end$k]]
    lappend nets [list cf_end$k [expr {$column + 9.5}] [dict get $unit_pins cf_end$k]]
}
# one row a net, ordered so that a net whose switch pin lies under another
# net's unit pin runs below it, so their metal4 never overlaps
set rows {}
set row_y [expr {$switch_top + 2.5}]
set cap_x 362.0
set vwell_y $row_y
set pending $nets
while {[llength $pending]} {
    set next ""
    foreach a $pending {
        set blocked 0
        foreach b $pending {
            if {$a ne $b && abs([lindex $b 1] - [lindex $a 2]) < 0.61} { set blocked 1 }
        }
        if {!$blocked} { set next $a; break }
    }
    if {$next eq ""} { error "channel b has a cycle of pin constraints" }
    lappend rows $next
    set pending [lsearch -all -inline -not -exact $pending $next]
}
set routes [dict create]
set i 1
foreach net $rows {
    lassign $net name below above
    # the high-gain slice's ends run with a free row each side
    set wide [expr {$name in {rf_end1 cf_end1}}]
    incr i $wide
    dict set routes $name [list [expr {$row_y + 0.9 * $i}] $below $above]
    incr i [expr {1 + $wide}]
}
set units_y [expr {$row_y + 0.9 * ([llength $rows] + 1) + 2.0}]
track vwell $vwell_y 4.5 [expr {$cap_x + 33}]
dict for {name route} $routes {
    lassign $route y below above
    if {$name in {rf_end1 cf_end1}} {
        wire metal2 $below $y $above $y
        via via2 $below $y
        via via2 $above $y
    } else {
        track $name $y $below $above
    }
    riser $name $below $switch_top $y 0
    riser $name $above $units_y $y 0
}

# the high-gain slice's ends cross the channel on metal2 under vss, which fills
# their own row and the free rows beside it. the vss is taken down to the track
# over the switch strip
set shield_x [expr {$switch_x + 6.4}]
set shield_rows {}
foreach name {rf_end1 cf_end1} {
    lassign [dict get $routes $name] y below above
    foreach side {-0.9 0.9} {
        set shield_y [expr {$y + $side}]
        track vss $shield_y $shield_x [expr {$above + 0.8}]
        lappend shield_rows $shield_y
    }
    rect metal3 [expr {$below + 0.45}] [expr {$y - 1.1}] [expr {$above - 0.45}] [expr {$y + 1.1}]
    lappend segments [list vss $y [expr {$below + 0.45}] [expr {$above - 0.45}] 1.1]
}
set shield_rows [lsort -real $shield_rows]
riser vss $shield_x [lindex $shield_rows end] [expr {$switch_y + 30.3}]
foreach shield_y [lrange $shield_rows 0 end-1] { via via3 $shield_x $shield_y }
place fb_units $units_box 0 $units_y

# in straight up between vss lines, pre beside them
link in 7.5 $amp_top $units_y
link vss 5.5 $amp_top $units_y
link vss 9.5 $amp_top $units_y
via via3 5.5 195.7
via via3 9.5 195.7
riser pre [expr {$amp_x + 260}] $amp_top 193.0 0
riser pre 10.5 193.0 $units_y
riser comp_en_b [expr {$amp_x + 20}] $amp_top 194.8 0
riser comp_en_b [expr {$switch_x + 274.8}] [expr {$switch_y + [dict get $switch_rows comp_en_b]}] 194.8
riser vss [expr {$switch_x - 3.8}] [expr {$switch_y + [dict get $switch_rows vss]}] 195.7
riser vwell 4.5 $units_y $vwell_y

# well decoupling beside the units, on vwell and vdd
lassign [cap_column xcw 6 63.5 $cap_x [expr {$units_y + 10}] 3.0] top_x top_y bottom_x bottom_y
track vdd 193.9 [expr {$amp_x + 12}] $bottom_x
riser vdd [expr {$amp_x + 12}] $amp_top 193.9 0
riser vdd [expr {$switch_x - 3.0}] [expr {$switch_y + [dict get $switch_rows vdd]}] 193.9
riser vwell $top_x $top_y $vwell_y
riser vdd $bottom_x $bottom_y 193.9

# ports
port_pin vdd metal3 [expr {$amp_x + 30}] 193.9
port_pin vss metal3 [expr {$amp_x + 15}] 195.7
port_pin ibias metal4 [expr {$amp_x + 16}] 191.8
port_pin in metal4 7.5 [expr {$amp_top + 4}]
port_pin pre metal3 [expr {$amp_x + 100}] 193.0
port_pin fb metal3 [expr {$switch_x - 3.8}] [expr {$switch_y - 2.6}]
port_pin vhold metal3 [expr {$switch_x - 3.8}] [expr {$switch_y + [dict get $switch_rows vhold]}]
port_pin high_gain metal3 [expr {$switch_x + 274.8}] [expr {$switch_y + [dict get $switch_rows high_gain]}]
port_pin x metal4 12.0 [expr {$units_y + 1}]
port_pin vwell metal3 20.0 $vwell_y
port_pin vgf metal4 3.0 [expr {$units_y + 1}]
port_pin vgp metal4 1.5 [expr {$units_y + 1}]

select top cell
writeall force
gds write core.gds

} problem]} {
    puts stderr "layout: $problem"
    exit 1
}
quit -noprompt
