#!/usr/bin/env tclsh
# usage: trim.tcl trim|bench|mismatch ?-option value ...?
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval trim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable settings {}

    # detector and test input of benches/fixture.spice, at rest
    variable quiet {
        q 0 t0 0.3e-6 period 10e-6 count 1 cdet 20e-12 gain 0 pzc_code 8 peak_code 1
        test_step 0 test_t0 0.5e-6 test_hold 4e-6 test_fall 6e-6 test_period 14e-6 test_count 1
    }

    # trim train through the test input: 2 V on 1 pF is half scale in low gain, and the
    # step is taken back slowly after the sign window so that its return injects no pulse
    variable train {test_step 2.0 test_t0 0.5e-6 test_hold 4e-6 test_fall 6e-6 test_period 14e-6 test_count 3}
    variable window {2.5e-6 3.5e-6}

    variable kits {ihp-sg13g2}
    variable processes {tt ss ff sf fs}
    variable passives {typ wcs bcs}
    variable full_scale {1 200e-15 0 4e-12}
}

proc trim::fail {message} {
    puts stderr "trim: $message"
    exit 2
}

proc trim::option {name {default ""}} {
    variable settings
    if {[dict exists $settings $name]} {
        return [dict get $settings $name]
    }
    if {$default eq ""} {
        fail "missing -$name"
    }
    return $default
}

# options, with the sign-off tool's environment as defaults
proc trim::parse {arguments} {
    variable settings
    variable kits
    variable processes
    variable passives
    global env

    set settings {}
    foreach {variable key} {SIGNOFF_HEADER header SIGNOFF_NETLIST netlist SIGNOFF_DIR dir SIGNOFF_LEAKAGE leakage SIGNOFF_CORNER corner} {
        if {[info exists env($variable)] && $env($variable) ne ""} {
            dict set settings $key $env($variable)
        }
    }
    if {[llength $arguments] % 2} {
        fail "options come in pairs: $arguments"
    }
    foreach {key value} $arguments {
        if {![regexp {^-(header|netlist|dir|leakage|corner|kit|process|res|cap|vdd|temp)$} $key -> name]} {
            fail "unknown option $key"
        }
        dict set settings $name $value
    }

    if {![dict exists $settings header]} {
        set kit [option kit]
        if {$kit ni $kits} {
            fail "unknown kit $kit (known: $kits)"
        }
        if {[option process] ni $processes} {
            fail "unknown process corner [option process] (known: $processes)"
        }
        foreach part {res cap} {
            if {[option $part typ] ni $passives} {
                fail "unknown $part corner [option $part typ] (known: $passives)"
            }
        }
        foreach number {vdd temp} {
            if {![string is double -strict [option $number]]} {
                fail "-$number takes a number, not [option $number]"
            }
        }
    } elseif {![file readable [option header]]} {
        fail "no header file [option header]"
    }
    if {![file readable [option netlist]]} {
        fail "no netlist [option netlist]"
    }
    if {![string is double -strict [option leakage 1e-9]]} {
        fail "-leakage takes a number, not [option leakage]"
    }
    file mkdir [option dir]
}

# model lines of one corner, where the sign-off tool gives none
proc trim::header {} {
    if {[dict exists $trim::settings header]} {
        return [format {.include "%s"} [file normalize [option header]]]
    }
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [option process]
    set lines {}
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process"
    lappend lines ".lib $models/cornerMOShv.lib mos_$process"
    lappend lines ".lib $models/cornerRES.lib res_[option res typ]"
    lappend lines ".lib $models/cornerCAP.lib cap_[option cap typ]"
    lappend lines ".option method=gear reltol=1e-4 klu rshunt=1e12"
    lappend lines ".temp [option temp]"
    lappend lines ".param vdd=[option vdd] leakage=[option leakage 1e-9]"
    return [join $lines \n]
}

proc trim::spiceinit {} {
    global env
    if {[info exists env(SPICE_USERINIT_DIR)]} {
        return
    }
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set stream [open [file join [option dir] .spiceinit] w]
    puts $stream "set num_threads=1\nset ng_nomodcheck\nosdi $osdi/psp103.osdi\nosdi $osdi/psp103_nqs.osdi\nosdi $osdi/r3_cmc.osdi"
    close $stream
}

# one deck that runs each case in turn and writes out's waveform to name_N.txt
proc trim::deck {name cases stop step {measures {}}} {
    variable root
    variable quiet
    set lines [list "* trim run $name" [header] ".include \"[file normalize [option netlist]]\""]
    lappend lines ".include \"[file join $root benches fixture.spice]\""
    set defaults $quiet
    set params {}
    dict for {key value} $defaults {
        lappend params "$key=$value"
    }
    lappend lines ".param [join $params]"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=8"
    set index 0
    foreach case $cases {
        foreach {key value} [dict merge $defaults $case] {
            lappend lines "alterparam $key = $value"
        }
        lappend lines "reset" "tran $step $stop" {*}$measures
        lappend lines "wrdata [file join [option dir] ${name}_$index.txt] v(out)"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# start a run in the background; finish collects its waveforms
proc trim::start {name cases stop step {measures {}}} {
    spiceinit
    set dir [option dir]
    foreach old [glob -nocomplain [file join $dir ${name}_*.txt]] {
        file delete $old
    }
    set path [file join $dir $name.sp]
    set stream [open $path w]
    puts $stream [deck $name $cases $stop $step $measures]
    close $stream
    set log [file join $dir $name.log]
    # the shell keeps the log and hands back only the exit code, so several runs can go at once
    set channel [open |[list sh -c {ngspice -b "$1" > "$2" 2>&1; echo "exit $?"} sh $path $log] r]
    return [list $name $channel $log [llength $cases]]
}

# the last value of each name = number line of a finished run's log
proc trim::logged {run names} {
    set stream [open [lindex $run 2] r]
    set text [read $stream]
    close $stream
    return [measure::values $text $names]
}

proc trim::finish {run} {
    lassign $run name channel log count
    set dir [option dir]
    set status [string trim [read $channel]]
    close $channel
    if {![file readable $log]} {
        error "ngspice left no log in run $name"
    }
    set stream [open $log r]
    set text [read $stream]
    close $stream
    if {$status ne "exit 0"} {
        set bad [measure::failures $text]
        error "ngspice failed in run $name ($status): [expr {$bad eq {} ? {no message} : [lindex $bad 0]}]; see $log"
    }
    if {[set bad [measure::failures $text]] ne {}} {
        error "ngspice failed in run $name: [lindex $bad 0]; see $log"
    }
    set waves {}
    for {set index 0} {$index < $count} {incr index} {
        lappend waves [measure::read_wrdata [file join $dir ${name}_$index.txt]]
    }
    return $waves
}

proc trim::simulate {name cases stop step} {
    return [finish [start $name $cases $stop $step]]
}

# peaking-time code: low gain, half scale through the test input, Cdet 20 pF
proc trim::pick_peak {} {
    set cases {}
    foreach code {0 1 2 3} {
        lappend cases [dict create peak_code $code gain 0 test_step 2.0 test_t0 0.5e-6 test_count 1]
    }
    set times {}
    foreach wave [simulate peak $cases 3e-6 5e-9] {
        set baseline [measure::mean $wave 0.1e-6 0.45e-6]
        set found [measure::pulse $wave $baseline 0.5e-6 3e-6]
        lappend times [expr {1e9 * ([dict get $found peak_time] - 0.501e-6)}]
    }
    return [list [lindex [measure::nearest $times 200] 0] $times]
}

# mean tail against the baseline over the train; negative is undershoot
proc trim::tail {peak code} {
    variable train
    variable window
    set case [dict merge $train [dict create gain 0 peak_code $peak pzc_code $code]]
    set count [dict get $train test_count]
    set start [dict get $train test_t0]
    set period [dict get $train test_period]
    set stop [expr {$start + $count * $period}]
    set wave [lindex [simulate search_$code [list $case] $stop 20e-9] 0]
    set baseline [measure::mean $wave 0.1e-6 [expr {$start - 0.05e-6}]]
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$start + $index * $period}]
    }
    return [measure::tail_sign $wave $baseline $times {*}$window]
}

# four-step binary search from code 8; a higher code raises Rp, so undershoot means too high
proc trim::search {peak} {
    set code 0
    set signs {}
    foreach bit {8 4 2 1} {
        set trial [expr {$code | $bit}]
        set sign [tail $peak $trial]
        lappend signs $trial $sign
        if {$sign >= 0} {
            set code $trial
        }
    }
    return [list $code $signs]
}

# single pulses from the detector at the picked codes
proc trim::pulse_cases {peak code} {
    variable full_scale
    set cases {}
    foreach {gain scale} $full_scale {
        foreach fraction {0.1 0.8} {
            foreach cdet {10e-12 30e-12} {
                lappend cases [dict create gain $gain peak_code $peak pzc_code $code cdet $cdet q [expr {$fraction * $scale}]]
            }
        }
    }
    return $cases
}

proc trim::undershoots {waves} {
    set figures {}
    foreach wave $waves {
        set baseline [measure::mean $wave 0.1e-6 0.28e-6]
        lappend figures [dict get [measure::pulse $wave $baseline 0.3e-6 6.3e-6] undershoot_pct]
    }
    return $figures
}

proc trim::report {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc trim::bench {} {
    lassign [pick_peak] peak raw
    foreach code {0 1 2 3} time $raw {
        report peaking_time_code${code}_ns $time
    }
    report peak_code $peak
    lassign [search $peak] code signs
    foreach {trial sign} $signs {
        report tail_code${trial}_uv [expr {1e6 * $sign}]
    }
    report pzc_code $code

    # rows at the picked codes, and before trim at code 8
    set peaking [start peaking [list \
        [dict create gain 1 peak_code $peak pzc_code $code q 100e-15] \
        [dict create gain 0 peak_code $peak pzc_code $code q 2e-12]] 3e-6 5e-9]
    set trimmed [pulse_cases $peak $code]
    set untrimmed [pulse_cases $peak 8]
    set after [start trimmed $trimmed 6.3e-6 10e-9]
    set before [start untrimmed $untrimmed 6.3e-6 10e-9]
    # levels that the train reaches, and how far the gate lines move under it
    set levels {
        "meas tran lowest_pre min v(xafe.pre) from=0.3u to=60.5u"
        "meas tran lowest_drive min v(xafe.xcore.xpreamp.xamp.drive) from=0.3u to=60.5u"
        "meas tran vgf_high max v(xafe.vgf) from=0.3u to=60.5u"
        "meas tran vgf_low min v(xafe.vgf) from=0.3u to=60.5u"
        "meas tran vgp_high max v(xafe.vgp) from=0.3u to=60.5u"
        "meas tran vgp_low min v(xafe.vgp) from=0.3u to=60.5u"
    }
    set train [start train [list [dict create gain 0 peak_code $peak pzc_code $code q 2e-12 t0 0.3e-6 period 2e-6 count 30]] 60.5e-6 20e-9 $levels]

    foreach wave [finish $peaking] {
        set baseline [measure::mean $wave 0.1e-6 0.28e-6]
        report peaking_time_ns [expr {1e9 * ([dict get [measure::pulse $wave $baseline 0.3e-6 3e-6] peak_time] - 0.306e-6)}]
    }
    foreach figure [undershoots [finish $after]] {
        report undershoot_pct $figure
    }
    foreach figure [undershoots [finish $before]] {
        report undershoot_untrimmed_pct $figure
    }

    # first and last pulse of a 500 kHz train of 2 pC, each against the baseline before the train
    set wave [lindex [finish $train] 0]
    set found [logged $train {lowest_pre lowest_drive vgf_high vgf_low vgp_high vgp_low}]
    report train_lowest_pre_v [dict get $found lowest_pre]
    report train_lowest_drive_v [dict get $found lowest_drive]
    report train_vgf_swing_mv [expr {1e3 * ([dict get $found vgf_high] - [dict get $found vgf_low])}]
    report train_vgp_swing_mv [expr {1e3 * ([dict get $found vgp_high] - [dict get $found vgp_low])}]
    set baseline [measure::mean $wave 0.1e-6 0.28e-6]
    set first [expr {[lindex [measure::peak $wave 0.3e-6 2.2e-6] 1] - $baseline}]
    set last [expr {[lindex [measure::peak $wave 58.3e-6 60.3e-6] 1] - $baseline}]
    report first_pulse_mv [expr {1e3 * $first}]
    report last_pulse_mv [expr {1e3 * $last}]
    report amplitude_change_pct [measure::change_pct $first $last]
}

proc trim::mismatch {} {
    lassign [pick_peak] peak
    lassign [search $peak] code
    report peak_code $peak
    report pzc_code $code
    set waves [simulate mismatch [list [dict create gain 1 peak_code $peak pzc_code $code q 160e-15 cdet 20e-12]] 6.3e-6 10e-9]
    report undershoot_pct [lindex [undershoots $waves] 0]
}

proc trim::trim {} {
    lassign [pick_peak] peak raw
    lassign [search $peak] code signs
    report peak_code $peak
    report pzc_code $code
}

proc trim::main {arguments} {
    set modes {trim bench mismatch}
    set mode [lindex $arguments 0]
    if {$mode ni $modes} {
        fail "usage: trim.tcl [join $modes |] ?-option value ...?"
    }
    parse [lrange $arguments 1 end]
    if {[catch {$mode} message]} {
        fail $message
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    trim::main $argv
}
