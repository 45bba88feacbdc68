package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# a wave from a time list and a function of time
proc sampled {times body} {
    set values {}
    foreach t $times {
        lappend values [apply [list t $body] $t]
    }
    return [dict create time $times value $values]
}

proc span {from to step} {
    set times {}
    for {set index 0} {$from + $index * $step <= $to + 1e-15} {incr index} {
        lappend times [expr {$from + $index * $step}]
    }
    return $times
}

# cr-rc pulse of 200 ns on a 1.7 V baseline, starting at 0.3 us
proc crrc {t {tail 0.0}} {
    set start 0.3e-6
    set tau 200e-9
    if {$t < $start} {
        return 1.7
    }
    set x [expr {($t - $start) / $tau}]
    return [expr {1.7 + 0.36 * $x * exp(1 - $x) + $tail * (1 - exp(-$x / 4.0)) * exp(-($t - $start) / 2e-6)}]
}

test wrdata-good {a waveform file with a name row reads as its numbers} -body {
    set wave [measure::read_wrdata [file join $cases wave_good.txt]]
    list [llength [dict get $wave time]] [lindex [dict get $wave value] 2] [near [lindex [dict get $wave time] end] 1e-6 1e-18]
} -result {5 2.0 1}

test wrdata-garbled {a garbled row fails} -body {
    measure::read_wrdata [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {garbled line*}

test wrdata-truncated {a row with one column fails} -body {
    measure::read_wrdata [file join $cases wave_truncated.txt]
} -returnCodes error -match glob -result {garbled line*}

test wrdata-backwards {time that runs backwards fails} -body {
    measure::read_wrdata [file join $cases wave_backwards.txt]
} -returnCodes error -match glob -result {time runs backwards*}

test wrdata-missing {a missing file fails} -body {
    measure::read_wrdata [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {no waveform file*}

test mean-ramp {the mean of a ramp over uneven steps is its midpoint} -body {
    set wave [dict create time {0 0.1 0.15 0.5 0.9 1.0} value {0 0.1 0.15 0.5 0.9 1.0}]
    near [measure::mean $wave 0.2 0.6] 0.4 1e-12
} -result 1

test mean-step {a step weighs by time, not by samples} -body {
    set wave [dict create time {0 0.1 0.15 0.2 0.3 0.35 0.4} value {0 0 0 1 1 1 1}]
    # 0 until 0.15, then a ramp to 1 at 0.2, then 1: mean over 0 to 0.4 is 0.225 / 0.4
    near [measure::mean $wave 0 0.4] [expr {0.225 / 0.4}] 1e-12
} -result 1

test mean-outside {a window past the run fails} -body {
    set wave [dict create time {0 1} value {0 1}]
    measure::mean $wave 0.5 1.5
} -returnCodes error -match glob -result {window*outside the run*}

test pulse-crrc {peak time, amplitude and no undershoot of a cr-rc pulse} -body {
    set wave [sampled [span 0 3e-6 0.5e-9] {crrc $t}]
    set found [measure::pulse $wave 1.7 0.3e-6 3e-6]
    list [near [dict get $found peak_time] 0.5e-6 1e-9] [near [dict get $found amplitude] 0.36 1e-6] [dict get $found undershoot_pct]
} -result {1 1 0.0}

test pulse-coarse {the peak between coarse samples is found from its neighbours} -body {
    set wave [sampled [span 0 3.01e-6 7e-9] {crrc $t}]
    set found [measure::pulse $wave 1.7 0.3e-6 3e-6]
    list [near [dict get $found peak_time] 0.5e-6 0.5e-9] [near [dict get $found amplitude] 0.36 1e-4]
} -result {1 1}

test pulse-undershoot {a tail below the baseline is undershoot, in percent of the peak} -body {
    # a tail of -2 mV settles at t = 3 us to about -1.0 mV, 0.28% of 0.36 V
    set wave [sampled [span 0 6e-6 1e-9] {crrc $t -0.002}]
    set found [measure::pulse $wave 1.7 0.3e-6 6e-6]
    set low [lindex [measure::extreme $wave [dict get $found peak_time] 6e-6 min] 1]
    set expected [expr {100 * (1.7 - $low) / [dict get $found amplitude]}]
    list [near [dict get $found undershoot_pct] $expected 1e-9] [expr {[dict get $found undershoot_pct] > 0.1}]
} -result {1 1}

test pulse-overshoot {a tail above the baseline is no undershoot} -body {
    set wave [sampled [span 0 6e-6 1e-9] {crrc $t 0.002}]
    dict get [measure::pulse $wave 1.7 0.3e-6 6e-6] undershoot_pct
} -result 0.0

test pulse-negative {a negative pulse fails} -body {
    set wave [sampled [span 0 3e-6 1e-9] {expr {3.4 - [crrc $t]}}]
    measure::pulse $wave 1.7 0.3e-6 3e-6
} -returnCodes error -match glob -result {no positive pulse*}

test tail-sign {the tail after each pulse of a train, against the baseline} -body {
    set times [span 0 20e-6 5e-9]
    set below [sampled $times {expr {$t > 1e-6 ? 0.9999 : 1.0}}]
    set above [sampled $times {expr {$t > 1e-6 ? 1.0003 : 1.0}}]
    list [near [measure::tail_sign $below 1.0 {1e-6 5e-6 9e-6} 2.5e-6 3.5e-6] -1e-4 1e-9] \
         [near [measure::tail_sign $above 1.0 {1e-6 5e-6 9e-6} 2.5e-6 3.5e-6] 3e-4 1e-9]
} -result {1 1}

test tail-window {the window is taken after each pulse, not from the start} -body {
    # out is below the baseline only from 2.5 to 3.5 us after the pulse at 4 us
    set wave [sampled [span 0 10e-6 5e-9] {expr {$t > 6.5e-6 && $t < 7.5e-6 ? 0.999 : 1.0}}]
    near [measure::tail_sign $wave 1.0 {4e-6} 2.5e-6 3.5e-6] -1e-3 2e-5
} -result 1

test change-decrease {a fall in amplitude counts as a change} -body {
    measure::change_pct 1.0 0.95
} -result 5.000000000000004

test change-increase {a rise in amplitude counts as a change} -body {
    near [measure::change_pct 0.5 0.51] 2.0 1e-9
} -result 1

test change-zero {a zero reference fails} -body {
    measure::change_pct 0 1
} -returnCodes error -match glob -result {reference amplitude is zero}

test nearest-orders {the code nearest 200 ns in either order} -body {
    list [measure::nearest {160 186 216 250} 200] [measure::nearest {250 216 186 160} 200]
} -result {{1 186} {2 186}}

test values-good {name = number lines of a log} -body {
    measure::values "noise\nenc_fc = 1.25e-01\nGAIN = 2" {enc_fc gain}
} -result {enc_fc 0.125 gain 2.0}

test values-missing {a missing figure fails} -body {
    measure::values "enc_fc = 0.1" {enc_fc gain}
} -returnCodes error -result {the simulator printed no gain}

test values-garbled {a garbled figure fails} -body {
    measure::values "enc_fc = 1.2.5e-1" {enc_fc}
} -returnCodes error -match glob -result {*which is no number}

test values-nan {a figure that is not a number fails} -body {
    measure::values "enc_fc = nan" {enc_fc}
} -returnCodes error -match glob -result {*which is no number}

test failures-found {errors and stalls in a log are found} -body {
    llength [measure::failures "ok\nError: no such vector v(x)\ndoAnalyses: TRAN:  Timestep too small; time = 1e-7\nfine"]
} -result 2

test failures-clean {a clean log has none} -body {
    measure::failures "Doing analysis at TEMP = 27\nNo. of Data Rows : 10"
} -result {}

test peak-edge-rising {a pulse cut off by the end of the window fails} -body {
    set wave [sampled [span 0 3e-6 1e-9] {crrc $t}]
    measure::peak $wave 0.3e-6 0.45e-6
} -returnCodes error -match glob -result {no positive pulse*edge of the window}

test peak-edge-falling {a window that starts after the peak fails} -body {
    set wave [sampled [span 0 3e-6 1e-9] {crrc $t}]
    measure::peak $wave 0.6e-6 2e-6
} -returnCodes error -match glob -result {no positive pulse*edge of the window}

test peak-inside {a peak inside the window is found} -body {
    set wave [sampled [span 0 3e-6 1e-9] {crrc $t}]
    lassign [measure::peak $wave 0.45e-6 0.6e-6] time value
    list [near $time 0.5e-6 1e-9] [near $value 2.06 1e-6]
} -result {1 1}

test relative-signs {a fall is negative and a rise positive} -body {
    list [near [measure::relative_pct 1.0 0.95] -5.0 1e-9] [near [measure::relative_pct 0.5 0.51] 2.0 1e-9]
} -result {1 1}

test crrc-tail-peak {the mean of an ideal cr-rc pulse over a short window at its peak is its amplitude} -body {
    near [measure::crrc_tail 0.36 200e-9 199e-9 201e-9] 0.36 1e-5
} -result 1

test crrc-tail-scale {the mean tail doubles with the amplitude and follows the peaking time} -body {
    set short [measure::crrc_tail 0.2 200e-9 2.5e-6 3.5e-6]
    set long [measure::crrc_tail 0.2 400e-9 2.5e-6 3.5e-6]
    list [near [measure::crrc_tail 0.4 200e-9 2.5e-6 3.5e-6] [expr {2 * $short}] 1e-15] [expr {$long > 100 * $short}]
} -result {1 1}

test crrc-tail-bad {a peaking time of zero fails} -body {
    measure::crrc_tail 0.2 0 2.5e-6 3.5e-6
} -returnCodes error -match glob -result {peaking time*}

cleanupTests
