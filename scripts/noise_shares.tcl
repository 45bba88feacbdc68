#!/usr/bin/env tclsh
# usage: noise_shares.tcl bench|groups ?-netlist PATH? ?-header PATH? ?-dir PATH?
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] merge_extraction.tcl]

namespace eval noise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable settings {}

    # kit devices: kind and the noisy element inside the kit's subcircuit
    variable kit {
        sg13_hv_pmos {pmos nsg13_hv_pmos}
        sg13_hv_nmos {nmos nsg13_hv_nmos}
        rhigh {resistor nr1}
        rppd {resistor nr1}
        rsil {resistor nr1}
        cap_cmim {capacitor {}}
        cap_rfcmim {capacitor {}}
    }

    # feedback unit segment
    variable unit_size {0.3e-6 9.4e-6}

    # amplifier devices by their terminal nets, first match wins; each constraint is a list of
    # glob patterns of which one must match (channel: drain or source, end: either resistor end)
    variable rules {
        input               pmos     {gate in}
        input_cascode       pmos     {gate xpreamp_xamp_vcp1 channel xpreamp_xamp_casc1}
        fold_sink           nmos     {gate xpreamp_xamp_vbn channel xpreamp_xamp_fold}
        fold_cascode        nmos     {gate xpreamp_xamp_vbc channel xpreamp_xamp_fold}
        load                pmos     {gate xpreamp_xamp_vbp}
        load_cascode        pmos     {gate xpreamp_xamp_vcp channel xpreamp_xamp_drive}
        follower            pmos     {gate xpreamp_xamp_drive}
        follower            pmos     {gate xpreamp_xamp_vbp_ref channel pre}
        preamp_bias         nmos     {gate xpreamp_xamp_nbias_top}
        preamp_bias         pmos     {gate xpreamp_xamp_vbp_ref channel xpreamp_xamp_vbp_ref}
        preamp_bias         nmos     {gate xpreamp_xamp_vbn channel {xpreamp_xamp_vcp xpreamp_xamp_vcp1}}
        preamp_bias         pmos     {gate xpreamp_xamp_vcp1 channel xpreamp_xamp_casc_ref}
        compensation        mos      {channel {xpreamp_xamp_comp xpreamp_xamp_hold_bias xpreamp_xamp_hold_gate}}
        gain_logic          mos      {gate {high_gain xpreamp_xfeedback_* xpreamp_comp_en_b}}
        bias_filters        resistor {end {xpreamp_xamp_vbn xpreamp_xamp_vbn_filter xpreamp_xamp_vbp xpreamp_xamp_vbp_filter}}
        fold_cascode_filter resistor {end xpreamp_xamp_vbc}
        preamp_bias         resistor {end {xpreamp_xamp_nbias_top xpreamp_xamp_vcp xpreamp_xamp_casc_ref}}
    }

    # groups of the core, each of which must hold a device
    variable core_groups {
        input input_cascode fold_sink fold_cascode load load_cascode follower preamp_bias bias_filters
        rf_high rf_unused unused_switches pzc fold_cascode_filter compensation gain_logic
    }

    # printed shares in order; the blocks that stay schematics are named by path below
    variable shares {
        input input_cascode fold_sink fold_cascode load load_cascode follower preamp_bias bias_filters
        rf_high rf_unused unused_switches vhold vwell vgf vgp pzc bias shaper_input shaper_rs_ri shaper_other
        fold_cascode_filter compensation gain_logic
    }

    variable detectors {10 20 30}
}

proc noise::fail {message} {
    return -code error -errorcode NOISE $message
}

proc noise::option {name} {
    variable settings
    if {![dict exists $settings $name]} {
        fail "missing -$name"
    }
    return [dict get $settings $name]
}

proc noise::parse {arguments} {
    variable settings
    global env
    set settings {}
    foreach {variable key} {SIGNOFF_HEADER header SIGNOFF_NETLIST netlist SIGNOFF_DIR dir} {
        if {[info exists env($variable)] && $env($variable) ne ""} {
            dict set settings $key $env($variable)
        }
    }
    if {[llength $arguments] % 2} {
        fail "options come in pairs: $arguments"
    }
    foreach {key value} $arguments {
        if {![regexp {^-(header|netlist|dir)$} $key -> name]} {
            fail "unknown option $key"
        }
        dict set settings $name $value
    }
}

# subcircuits of a netlist as name -> {ports body}, continuations joined
proc noise::read_cells {path} {
    if {![file readable $path]} {
        fail "no netlist $path"
    }
    set lines [spice::joined_lines $path]

    set cells [dict create]
    set name {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
                set body {}
            }
            .ends {
                if {$name ne {} && ![dict exists $cells $name]} {
                    dict set cells $name [list $ports $body]
                }
                set name {}
            }
            default {
                if {$name ne {}} {
                    lappend body $words
                }
            }
        }
    }
    return $cells
}

# the core's devices, flattened, each a dict: path, kind, model, nodes, params
proc noise::flatten {cells {cell core} {prefix {}} {map {}}} {
    variable kit
    if {![dict exists $cells $cell]} {
        fail "no subcircuit $cell in the netlist"
    }
    lassign [dict get $cells $cell] ports body
    if {$map eq {}} {
        foreach port $ports {
            dict set map $port $port
        }
    }
    set devices {}
    foreach words $body {
        set name [lindex $words 0]
        set nodes {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        set path [expr {$prefix eq {} ? $name : "$prefix.$name"}]
        set nets {}
        foreach node $nodes {
            if {$node eq "0" || [dict exists $map $node]} {
                lappend nets [expr {$node eq "0" ? "0" : [dict get $map $node]}]
            } else {
                lappend nets [expr {$prefix eq {} ? $node : "[string map {. _} $prefix]_$node"}]
            }
        }
        switch -glob -- $name {
            x* {
                set model [lindex $nodes end]
                set nets [lrange $nets 0 end-1]
                if {[dict exists $kit $model]} {
                    lappend devices [dict create path $path kind [lindex [dict get $kit $model] 0] model $model \
                        nodes $nets params $params]
                } elseif {[dict exists $cells $model]} {
                    set inner [lindex [dict get $cells $model] 0]
                    if {[llength $inner] != [llength $nets]} {
                        fail "$path has [llength $nets] nodes, $model has [llength $inner] ports"
                    }
                    set below {}
                    foreach port $inner net $nets {
                        dict set below $port $net
                    }
                    lappend devices {*}[flatten $cells $model $path $below]
                } else {
                    fail "$path is of an unknown model $model"
                }
            }
            r* {
                lappend devices [dict create path $path kind tie model {} nodes [lrange $nets 0 1] \
                    params [dict create value [lindex $nodes 2]]]
            }
            c* {
                lappend devices [dict create path $path kind capacitor model {} nodes [lrange $nets 0 1] params {}]
            }
            default {
                fail "element not understood: [join $words]"
            }
        }
    }
    return $devices
}

proc noise::matches {net patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $net]} {
            return 1
        }
    }
    return 0
}

# does a device fit a rule's kind and nets
proc noise::fits {device kind constraints} {
    set own [dict get $device kind]
    if {!($kind eq $own || ($kind eq "mos" && $own in {pmos nmos}))} {
        return 0
    }
    set nodes [dict get $device nodes]
    dict for {terminal patterns} $constraints {
        switch -- $terminal {
            gate {set nets [list [lindex $nodes 1]]}
            channel {set nets [list [lindex $nodes 0] [lindex $nodes 2]]}
            end {set nets [lrange $nodes 0 1]}
            default {fail "rule on an unknown terminal $terminal"}
        }
        set found 0
        foreach net $nets {
            if {[matches $net $patterns]} {
                set found 1
            }
        }
        if {!$found} {
            return 0
        }
    }
    return 1
}

proc noise::is_unit {device} {
    variable unit_size
    if {[dict get $device kind] ne "pmos" || [lindex [dict get $device nodes] 3] ne "vwell"} {
        return 0
    }
    lassign $unit_size width length
    set params [dict get $device params]
    foreach {key size} [list w $width l $length] {
        if {![dict exists $params $key] || [catch {merge::value [dict get $params $key]} value]
                || abs($value - $size) > 1e-3 * $size} {
            return 0
        }
    }
    return 1
}

# devices sorted into groups: group -> list of devices; fails on a device in no group or an empty group
proc noise::classify {devices} {
    variable rules
    variable core_groups
    set groups [dict create]
    foreach group [concat $core_groups dummies ties capacitors] {
        dict set groups $group {}
    }
    set left {}

    # shorted dummies, floating-net ties and capacitors make no noise that the shares count
    set units [dict create]
    set cf_ends {}
    foreach device $devices {
        set kind [dict get $device kind]
        set nodes [dict get $device nodes]
        if {[llength [lsort -unique $nodes]] == 1} {
            dict lappend groups dummies $device
        } elseif {$kind eq "tie"} {
            if {[catch {merge::value [dict get $device params value]} ohms] || $ohms < 1e12} {
                fail "[dict get $device path] is a plain resistor of [dict get $device params value]"
            }
            dict lappend groups ties $device
        } elseif {$kind eq "capacitor"} {
            if {[dict get $device model] ne {} && "in" in [lrange $nodes 0 1]} {
                lappend cf_ends [lindex [lsearch -all -inline -not [lrange $nodes 0 1] in] 0]
            }
            dict lappend groups capacitors $device
        } elseif {[is_unit $device]} {
            dict lappend units [lindex $nodes 1] $device
        } else {
            lappend left $device
        }
    }

    # each unit is one chain of segments on its own gate, fed through one resistor from vgf or vgp
    set rf_units {}
    set used {}
    foreach {gate stack} $units {
        set count [dict create]
        foreach device $stack {
            foreach net [lrange [dict get $device nodes] 0 2] {
                if {$net ne $gate} {
                    dict incr count $net
                }
            }
        }
        set ends [dict keys [dict filter $count value 1]]
        if {[llength $ends] != 2 || [dict size [dict filter $count value 2]] != [llength $stack] - 1} {
            fail "the unit segments on $gate are not one chain"
        }
        set feeds [lmap device $left {
            expr {[dict get $device kind] eq "resistor" && $gate in [lrange [dict get $device nodes] 0 1] ? $device : [continue]}
        }]
        if {[llength $feeds] != 1} {
            fail "the unit on $gate has [llength $feeds] gate resistors"
        }
        set feed [lindex $feeds 0]
        lappend used [dict get $feed path]
        set line [lindex [lsearch -all -inline -not [lrange [dict get $feed nodes] 0 1] $gate] 0]
        switch -- $line {
            vgp {
                dict lappend groups pzc {*}$stack $feed
            }
            vgf {
                if {"in" ni $ends} {
                    fail "the rf unit on $gate does not reach in"
                }
                lappend rf_units [list [lindex [lsearch -all -inline -not $ends in] 0] [concat $stack [list $feed]]]
            }
            default {
                fail "the unit on $gate is fed from $line, neither vgf nor vgp"
            }
        }
    }
    set left [lmap device $left {expr {[dict get $device path] in $used ? [continue] : $device}}]

    # slice switches sit on an rf unit's far end or a cf plate; the high-gain slice's gates are tied
    set far [lmap unit $rf_units {lindex $unit 0}]
    set high_ends {}
    set rest {}
    foreach device $left {
        set nodes [dict get $device nodes]
        if {[dict get $device kind] in {pmos nmos}
                && ([lindex $nodes 0] in [concat $far $cf_ends] || [lindex $nodes 2] in [concat $far $cf_ends])} {
            if {[lindex $nodes 1] in {vdd vss}} {
                dict lappend groups rf_high $device
                lappend high_ends [lindex $nodes 0] [lindex $nodes 2]
            } else {
                dict lappend groups unused_switches $device
            }
        } else {
            lappend rest $device
        }
    }
    set high 0
    foreach unit $rf_units {
        lassign $unit end members
        if {$end in $high_ends} {
            dict lappend groups rf_high {*}$members
            incr high
        } else {
            dict lappend groups rf_unused {*}$members
        }
    }
    if {$high != 1} {
        fail "$high rf units have a slice with tied gates, not one"
    }

    set unplaced {}
    foreach device $rest {
        set placed 0
        foreach {group kind constraints} $rules {
            if {[fits $device $kind $constraints]} {
                dict lappend groups $group $device
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend unplaced "[dict get $device path] ([join [dict get $device nodes]])"
        }
    }
    if {[llength $unplaced]} {
        fail "[llength $unplaced] devices in no group: [join [lrange $unplaced 0 4] {, }]"
    }
    foreach group $core_groups {
        if {[llength [dict get $groups $group]] == 0} {
            fail "no device of the core in group $group"
        }
    }
    return $groups
}

proc noise::core_groups {netlist} {
    return [classify [flatten [read_cells $netlist]]]
}

# noise vectors of a device inside the core
proc noise::vectors {devices} {
    variable kit
    return [lmap device $devices {
        format onoise_n.xafe.xcore.%s.%s [dict get $device path] [lindex [dict get $kit [dict get $device model]] 1]
    }]
}

# the blocks that stay schematics, by their paths in the front end
proc noise::schematic_groups {} {
    set groups [dict create]
    set fbbias {
        vhold {xm54 nmos xm55 nmos xm56 nmos xm57 pmos xm58 pmos xr2 r xr3 r}
        vwell {xm2 pmos xm3 nmos xm4 nmos xm5 nmos xm6 nmos xm7 pmos xm8 pmos xm10 pmos xm24 nmos xm25 pmos}
        vgf {xm9 nmos xm11 nmos xm12 pmos xm13 pmos xm14 pmos xm15 pmos xm16 nmos xm17 nmos}
        vgp {xm18 pmos xm19 pmos xm20 pmos xm21 nmos xm22 nmos xm23 nmos xr1 r}
    }
    foreach {group members} $fbbias {
        dict set groups $group [lmap {name kind} $members {schematic_vector xfbbias.$name $kind}]
    }
    for {set unit 1} {$unit <= 4} {incr unit} {
        foreach name {xm1 xm2 xm3 xm4 xm5} {
            dict lappend groups vgf [schematic_vector xfbbias.xrep$unit.$name pmos]
        }
        dict lappend groups vgf [schematic_vector xfbbias.xrep$unit.xr1 r]
    }
    set bias {
        xm1 nmos xm2 nmos xr1 r xm3 pmos xm4 pmos xm6 pmos xm7 pmos xm8 pmos xm9 pmos xm10 pmos xm11 pmos
        xm12 pmos xm13 pmos xm14 pmos xm15 pmos xm16 pmos xm17 pmos xm18 pmos xm19 pmos xm5 nmos xm20 nmos xm21 nmos
    }
    dict set groups bias [lmap {name kind} $bias {schematic_vector xbias.$name $kind}]
    dict set groups shaper_input [list [schematic_vector xshaper.xmin pmos]]
    set taps {}
    for {set segment 1} {$segment <= 14} {incr segment} {
        if {$segment <= 7} {
            lappend taps [schematic_vector xshaper.xrs$segment r]
        }
        if {$segment <= 8} {
            lappend taps [schematic_vector xshaper.xms$segment pmos] [schematic_vector xshaper.xmr$segment pmos]
        }
        lappend taps [schematic_vector xshaper.xri$segment r]
    }
    dict set groups shaper_rs_ri $taps
    set other {xmn1 nmos xmn2 nmos xmn3 nmos xmp1 pmos xmp2 pmos xmsink nmos xmcas nmos xmload pmos xmf pmos xmfs pmos}
    dict set groups shaper_other [lmap {name kind} $other {schematic_vector xshaper.$name $kind}]
    return $groups
}

proc noise::schematic_vector {name kind} {
    set inner [dict get {pmos nsg13_hv_pmos nmos nsg13_hv_nmos r nr1} $kind]
    return onoise_n.xafe.$name.$inner
}

# the noise deck: gain and noise at each detector capacitance, every device's noise at 20 pF
# and the input device's at every capacitance
proc noise::deck {shares input} {
    variable root
    variable detectors
    set lines [list "* noise shares and input capacitance" \
        [format {.include "%s"} [file normalize [option header]]] \
        [format {.include "%s"} [file normalize [option netlist]]] \
        [format {.include "%s"} [file join $root benches fixture.spice]]]
    lappend lines "" "* klu breaks the noise analysis" ".option sparse" ""
    lappend lines ".param q=100f t0=0.3u period=10u count=1 cdet=20p gain=1 pzc_code=8 peak_code=1"
    lappend lines ".param test_step=0 test_t0=1u test_hold=4u test_fall=6u test_period=14u test_count=1" ""
    lappend lines ".control"
    foreach detector $detectors {
        lappend lines "alterparam cdet = ${detector}p" "reset" "tran 5n 3u"
        lappend lines "meas tran rest_$detector avg v(out) from=0.1u to=0.28u"
        lappend lines "meas tran highest_$detector max v(out) from=0.3u to=2u"
        lappend lines "echo \"rest_$detector = \$&rest_$detector\"" "echo \"highest_$detector = \$&highest_$detector\""

        # noise2 integrates some densities wrongly, so the densities of noise1 are integrated
        lappend lines "noise v(out) idet dec 20 1k 1g 1" "setplot previous"
        lappend lines "let cumulative = integ(onoise_spectrum^2)" "let last = cumulative\[length(cumulative) - 1\]"
        lappend lines "echo \"total_$detector = \$&last\""
        set index 0
        foreach vector [expr {$detector == 20 ? $shares : $input}] {
            lappend lines "let cumulative = integ($vector^2)" "let last = cumulative\[length(cumulative) - 1\]"
            lappend lines "echo \"power_${detector}_$index = \$&last\""
            incr index
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc noise::simulate {text} {
    set dir [option dir]
    file mkdir $dir
    spice::spiceinit [option dir]
    set deck [file join $dir noise_shares.sp]
    set log [file join $dir noise_shares.log]
    set errors [file join $dir noise_shares.err]
    set stream [open $deck w]
    puts $stream $text
    close $stream

    # the figures are read from stdout alone, because ngspice's notes on stderr can land inside an echoed line
    set status [catch {exec ngspice -b $deck > $log 2> $errors}]
    if {![file readable $log] || ![file readable $errors]} {
        fail "ngspice left no log"
    }
    set output {}
    foreach path [list $log $errors] {
        set stream [open $path r]
        lappend output [read $stream]
        close $stream
    }
    set bad [measure::failures [join $output \n]]
    if {$status || [llength $bad]} {
        fail "ngspice failed: [expr {[llength $bad] ? [lindex $bad 0] : {no message}}]; see $log"
    }
    return [lindex $output 0]
}

# shares of the squared enc at 20 pF and the input capacitance from the input device's enc,
# a line in cdet; a parabola through the total enc would take in the cross terms of noise that
# reaches out by several paths
proc noise::figures {output groups vectors input_count} {
    variable shares
    variable detectors
    set names {}
    foreach detector $detectors {
        lappend names rest_$detector highest_$detector total_$detector
        set count [expr {$detector == 20 ? [llength $vectors] : $input_count}]
        for {set index 0} {$index < $count} {incr index} {
            lappend names power_${detector}_$index
        }
    }
    set found [measure::values $output $names]

    set encs {}
    foreach detector $detectors {
        set volts_per_fc [expr {([dict get $found highest_$detector] - [dict get $found rest_$detector]) / 100.0}]
        if {$volts_per_fc <= 0} {
            fail "the pulse gave no output at cdet $detector pF"
        }
        set power 0.0
        for {set index 0} {$index < $input_count} {incr index} {
            set power [expr {$power + [dict get $found power_${detector}_$index]}]
        }
        lappend encs [expr {sqrt($power) / $volts_per_fc}]
        if {$detector == 20} {
            set total [dict get $found total_20]
            set enc [expr {sqrt($total) / $volts_per_fc}]
        }
    }
    if {$total <= 0} {
        fail "the noise run gave no output noise"
    }

    set start 0
    set listed 0.0
    set figures [dict create]
    foreach group $shares {
        set count [llength [dict get $groups $group]]
        set power 0.0
        for {set index $start} {$index < $start + $count} {incr index} {
            set power [expr {$power + [dict get $found power_20_$index]}]
        }
        incr start $count
        dict set figures noise_share_${group}_pct [expr {100.0 * $power / $total}]
        set listed [expr {$listed + 100.0 * $power / $total}]
    }

    # a kit whose resistors make no noise in .noise would leave every resistor share at zero
    foreach group {shaper_rs_ri bias_filters} {
        if {[dict get $figures noise_share_${group}_pct] <= 0} {
            fail "the resistors of $group made no noise"
        }
    }
    dict set figures noise_share_rest_pct [expr {100.0 - $listed}]

    foreach detector $detectors input_enc $encs {
        dict set figures input_enc_${detector}p_fc $input_enc
    }
    dict set figures enc_20p_fc $enc
    lassign $encs low middle high
    set slope [expr {($high - $low) / 20.0}]
    if {$slope <= 0} {
        fail "the input device's enc does not rise with cdet"
    }
    dict set figures input_capacitance_pf [expr {($low + $middle + $high) / 3.0 / $slope - 20.0}]
    return $figures
}

proc noise::bench {} {
    variable shares
    variable core_groups
    set core [core_groups [option netlist]]
    set groups [schematic_groups]
    foreach group $core_groups {
        dict set groups $group [vectors [dict get $core $group]]
    }
    set vectors {}
    foreach group $shares {
        lappend vectors {*}[dict get $groups $group]
    }
    set input [dict get $groups input]
    dict for {name value} [figures [simulate [deck $vectors $input]] $groups $vectors [llength $input]] {
        puts [format "%s = %.6g" $name $value]
    }
}

# the core's devices by group, for a reader
proc noise::groups {} {
    dict for {group members} [core_groups [option netlist]] {
        puts "core_devices_$group = [llength $members]"
    }
}

proc noise::main {arguments} {
    set mode [lindex $arguments 0]
    if {$mode ni {bench groups}} {
        puts stderr "usage: noise_shares.tcl bench|groups ?-netlist PATH? ?-header PATH? ?-dir PATH?"
        exit 2
    }
    if {[catch {
        parse [lrange $arguments 1 end]
        $mode
    } message]} {
        puts stderr "noise_shares: $message"
        exit 2
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    noise::main $argv
}
