package require Tcl 8.6

namespace eval measure {
    namespace export *
}

# waveforms are dicts of two equal lists, time and value

proc measure::read_wrdata {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream

    set times {}
    set values {}
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        # ngspice writes a row of vector names first when wr_vecnames is set
        if {[llength $times] == 0 && ![regexp $number [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 2 || ![regexp $number [lindex $words 0]] || ![regexp $number [lindex $words 1]]} {
            error "garbled line in $path: $line"
        }
        set time [expr {double([lindex $words 0])}]
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            error "time runs backwards in $path at $time"
        }
        lappend times $time
        lappend values [expr {double([lindex $words 1])}]
    }
    if {[llength $times] < 2} {
        error "no waveform in $path"
    }
    return [dict create time $times value $values]
}

proc measure::check_window {wave from to} {
    set times [dict get $wave time]
    if {$from >= $to} {
        error "empty window from $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
}

# value at one time, by linear interpolation
proc measure::at {wave time} {
    set times [dict get $wave time]
    set values [dict get $wave value]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set index 0
    foreach t $times {
        if {$t >= $time} {
            break
        }
        incr index
    }
    if {$index == 0} {
        return [lindex $values 0]
    }
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# time-weighted mean, because the simulator's steps are not uniform
proc measure::mean {wave from to} {
    check_window $wave $from $to
    set area 0.0
    set previous_time $from
    set previous_value [at $wave $from]
    foreach t [dict get $wave time] v [dict get $wave value] {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($v + $previous_value) * ($t - $previous_time)}]
        set previous_time $t
        set previous_value $v
    }
    set last [at $wave $to]
    set area [expr {$area + 0.5 * ($last + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# largest or smallest sample in a window, as {time value}
proc measure::extreme {wave from to kind} {
    check_window $wave $from $to
    set best {}
    foreach t [dict get $wave time] v [dict get $wave value] {
        if {$t < $from || $t > $to} {
            continue
        }
        if {$best eq {} || ($kind eq "max" && $v > [lindex $best 1]) || ($kind eq "min" && $v < [lindex $best 1])} {
            set best [list $t $v]
        }
    }
    if {$best eq {}} {
        error "no sample between $from and $to"
    }
    return $best
}

# the largest sample, moved to the top of a parabola through it and its neighbours;
# a largest sample at the edge of the window is a pulse cut off or missing, so it fails
proc measure::peak {wave from to} {
    lassign [extreme $wave $from $to max] time value
    set times [dict get $wave time]
    set values [dict get $wave value]
    set inside [lmap t $times {expr {$t >= $from && $t <= $to ? $t : [continue]}}]
    if {$time == [lindex $inside 0] || $time == [lindex $inside end]} {
        error "no positive pulse between $from and $to: the largest value lies at the edge of the window"
    }
    set index [lsearch -exact -real $times $time]
    if {$index < 1 || $index >= [llength $times] - 1} {
        return [list $time $value]
    }
    lassign [lrange $times [expr {$index - 1}] [expr {$index + 1}]] t0 t1 t2
    lassign [lrange $values [expr {$index - 1}] [expr {$index + 1}]] v0 v1 v2
    set slope01 [expr {($v1 - $v0) / ($t1 - $t0)}]
    set slope12 [expr {($v2 - $v1) / ($t2 - $t1)}]
    set curvature [expr {($slope12 - $slope01) / ($t2 - $t0)}]
    if {$curvature >= 0} {
        return [list $time $value]
    }
    set top [expr {($t0 + $t1) / 2.0 - $slope01 / (2.0 * $curvature)}]
    if {$top < $t0 || $top > $t2} {
        return [list $time $value]
    }
    set height [expr {$v1 + $slope01 * ($top - $t1) + $curvature * ($top - $t0) * ($top - $t1)}]
    return [list $top $height]
}

# a positive pulse on a baseline: amplitude, peak time and undershoot after the peak
proc measure::pulse {wave baseline start end} {
    lassign [peak $wave $start $end] peak_time peak_value
    set amplitude [expr {$peak_value - $baseline}]
    if {$amplitude <= 0} {
        error "no positive pulse between $start and $end"
    }
    lassign [extreme $wave $peak_time $end min] low_time low_value
    set below [expr {$baseline - $low_value}]
    set undershoot [expr {$below > 0 ? 100.0 * $below / $amplitude : 0.0}]
    return [dict create amplitude $amplitude peak_time $peak_time undershoot_pct $undershoot]
}

# mean of out in a window after each pulse of a train, less the baseline before it
proc measure::tail_sign {wave baseline pulse_times window_start window_end} {
    if {[llength $pulse_times] == 0} {
        error "no pulse times"
    }
    set sum 0.0
    foreach time $pulse_times {
        set sum [expr {$sum + [mean $wave [expr {$time + $window_start}] [expr {$time + $window_end}]] - $baseline}]
    }
    return [expr {$sum / [llength $pulse_times]}]
}

# signed change of an amplitude against a reference, in percent
proc measure::relative_pct {reference value} {
    if {$reference == 0} {
        error "reference amplitude is zero"
    }
    return [expr {100.0 * ($value / $reference - 1.0)}]
}

proc measure::change_pct {reference value} {
    return [expr {abs([relative_pct $reference $value])}]
}

# mean over a window of an ideal cr-rc pulse, a (t/tp) exp(1 - t/tp), with t from its origin
proc measure::crrc_tail {amplitude peaking from to} {
    if {$peaking <= 0} {
        error "peaking time $peaking is not positive"
    }
    if {$from < 0 || $from >= $to} {
        error "empty window from $from to $to"
    }
    set a [expr {$from / $peaking}]
    set b [expr {$to / $peaking}]
    set area [expr {($a + 1.0) * exp(1.0 - $a) - ($b + 1.0) * exp(1.0 - $b)}]
    return [expr {$amplitude * $peaking * $area / ($to - $from)}]
}

# the figure nearest a target, as {index figure}; the first wins a tie
proc measure::nearest {figures target} {
    if {[llength $figures] == 0} {
        error "no figures to choose from"
    }
    set best 0
    set index 0
    foreach figure $figures {
        if {abs($figure - $target) < abs([lindex $figures $best] - $target)} {
            set best $index
        }
        incr index
    }
    return [list $best [lindex $figures $best]]
}

# name = number lines of a simulator log; a missing or unreadable name is an error
proc measure::values {text names} {
    set found {}
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    foreach line [split $text \n] {
        if {[regexp "^\\s*(\\w+)\\s*=\\s*(\\S+)" $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set result {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "the simulator printed no $name"
        }
        set value [dict get $found $key]
        if {![regexp "^$number\$" $value]} {
            error "the simulator printed $name = $value, which is no number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# lines of a simulator log that make its results worthless
proc measure::failures {text} {
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|failed!?$|unable to open|could not find} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}
