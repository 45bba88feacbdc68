# options, corner header and background ngspice runs for the trim and the model bench
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval runner {
    # the calling script's name, which starts every error message
    variable program runner
    variable settings {}

    # independent runs at once
    variable jobs 4
    variable done

    variable kits {ihp-sg13g2}
    variable processes {tt ss ff sf fs}
    variable passives {typ wcs bcs}
}

proc runner::fail {message} {
    variable program
    puts stderr "$program: $message"
    exit 2
}

proc runner::option {name {default ""}} {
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
proc runner::parse {arguments} {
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
        if {![regexp {^-(header|netlist|dir|leakage|corner|kit|process|res|cap|vdd|temp|jobs|osdi|count|seed)$} $key -> name]} {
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
    if {[dict exists $settings osdi] && ![file readable [option osdi]]} {
        fail "no compiled model [option osdi]"
    }
    if {![string is double -strict [option leakage 1e-9]]} {
        fail "-leakage takes a number, not [option leakage]"
    }
    if {![string is integer -strict [option jobs 4]] || [option jobs 4] < 1} {
        fail "-jobs takes a count of runs, not [option jobs]"
    }
    set runner::jobs [option jobs 4]
    file mkdir [option dir]
}

# model lines of one corner, where the sign-off tool gives none
proc runner::header {} {
    variable settings
    if {[dict exists $settings header]} {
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

# start a deck in the background; its waveforms are name_0.txt to name_N-1.txt in the run folder
proc runner::start {name text waves} {
    variable settings
    set dir [option dir]
    spice::spiceinit $dir [expr {[dict exists $settings osdi] ? [list [option osdi]] : {}}]
    foreach old [glob -nocomplain [file join $dir ${name}_*.txt]] {
        file delete $old
    }
    set path [file join $dir $name.sp]
    set stream [open $path w]
    puts $stream $text
    close $stream
    set log [file join $dir $name.log]
    # the shell keeps the log and hands back only the exit code, so several runs can go at once
    set channel [open |[list sh -c {ngspice -b "$1" > "$2" 2>&1; echo "exit $?"} sh $path $log] r]
    return [list $name $channel $log $waves]
}

# the last value of each name = number line of a finished run's log
proc runner::logged {run names} {
    set stream [open [lindex $run 2] r]
    set text [read $stream]
    close $stream
    return [measure::values $text $names]
}

# waits for a run and returns its waveforms
proc runner::finish {run} {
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

# runs {name text waves}, at most jobs at once; returns name -> {waves run}
proc runner::batch {runs} {
    variable jobs
    variable done
    set queue $runs
    set running {}
    set results {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set run [start {*}[lindex $queue 0]]
            set queue [lrange $queue 1 end]
            dict set running [lindex $run 0] $run
            fileevent [lindex $run 1] readable [list set [namespace current]::done [lindex $run 0]]
        }
        vwait [namespace current]::done
        set run [dict get $running $done]
        dict unset running $done
        fileevent [lindex $run 1] readable {}
        dict set results $done [list [finish $run] $run]
    }
    return $results
}

proc runner::report {name value} {
    puts [format "%s = %.6g" $name $value]
}
