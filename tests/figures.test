package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
namespace eval trim {}
set argv0 ""
source [file join $here .. scripts trim.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc span {from to step} {
    set times {}
    for {set index 0} {$from + $index * $step <= $to + 1e-15} {incr index} {
        lappend times [expr {$from + $index * $step}]
    }
    return $times
}

# ideal cr-rc pulse of amplitude a and peaking time tp from its origin
proc crrc {t origin a {tp 200e-9}} {
    if {$t <= $origin} {
        return 0.0
    }
    set x [expr {($t - $origin) / $tp}]
    return [expr {$a * $x * exp(1 - $x)}]
}

# a train of cr-rc pulses on a 1.7 V baseline, with a level added in the tail window of each
proc train_wave {times origins amplitudes {window {}} {offset 0.0} {tp 200e-9}} {
    set values {}
    foreach t $times {
        set v 1.7
        foreach origin $origins a $amplitudes {
            set v [expr {$v + [crrc $t $origin $a $tp]}]
            if {$window ne {} && $t >= $origin + [lindex $window 0] && $t <= $origin + [lindex $window 1]} {
                set v [expr {$v + $offset}]
            }
        }
        lappend values $v
    }
    return [dict create time $times value $values]
}

# peaking-time reference

test midpoint-detector {the detector pulse is counted from the middle of its 2 ns edges and 8 ns top} -body {
    near [trim::detector_midpoint 0.3e-6] 0.306e-6 1e-15
} -result 1

test midpoint-step {the test step is counted from the middle of its 2 ns rising edge} -body {
    near [trim::step_midpoint 0.5e-6] 0.501e-6 1e-15
} -result 1

test peaking-detector {a 200 ns pulse whose origin is the detector midpoint measures 200 ns} -body {
    # the rising edge alone would give 205 ns, the falling edge 195 ns
    set wave [train_wave [span 0 3e-6 1e-9] {0.306e-6} {0.36}]
    near [trim::peaking_ns $wave 0.3e-6 [trim::detector_midpoint 0.3e-6] 3e-6] 200 1
} -result 1

test peaking-step {a 180 ns pulse from the test step's edge measures 180 ns, on the 5 ns grid of the search} -body {
    set wave [train_wave [span 0 3e-6 5e-9] {0.501e-6} {0.18} {} 0 180e-9]
    near [trim::peaking_ns $wave 0.5e-6 [trim::step_midpoint 0.5e-6] 3e-6] 180 1
} -result 1

test peaking-cut {a pulse that peaks after the window fails} -body {
    set wave [train_wave [span 0 3e-6 1e-9] {0.306e-6} {0.36}]
    trim::peaking_ns $wave 0.3e-6 0.306e-6 0.45e-6
} -returnCodes error -match glob -result {no positive pulse*edge of the window}

test peaking-missing {no pulse at all fails} -body {
    set wave [train_wave [span 0 3e-6 1e-9] {} {}]
    trim::peaking_ns $wave 0.3e-6 0.306e-6 3e-6
} -returnCodes error -match glob -result {no positive pulse*}

test peaking-nearest {the peaking-time code nearest 200 ns, in either order of the codes} -body {
    list [measure::nearest {168.6 193.4 222.2 255.1} 200] [measure::nearest {255.1 222.2 193.4 168.6} 200] \
        [measure::nearest {168.6 206.0 193.0 255.1} 200]
} -result {{1 193.4} {2 193.4} {1 206.0}}

# tail of the search train

# the search train of three steps 14 us apart, with the step edge at each origin
set search_origins [lmap index {0 1 2} {expr {0.501e-6 + $index * 14e-6}}]
set search_times [span 0 42.5e-6 5e-9]

test tail-own {an ideal train has no tail once the ideal tail of each pulse is taken out} -body {
    set wave [train_wave $search_times $search_origins {0.18 0.18 0.18}]
    set found [trim::train_tail $wave]
    list [near [dict get $found tail] 0 0.2e-6] [expr {[dict get $found raw] > 3e-6}] \
        [near [dict get $found raw] [dict get $found own] 0.2e-6]
} -result {1 1 1}

test tail-own-value {the ideal tail of 0.18 V at 200 ns over 2.5 to 3.5 us} -body {
    # a e tp / w ((a/tp + 1) e^-(a/tp) - (b/tp + 1) e^-(b/tp)) with the window from the edge's midpoint
    set expected [expr {0.18 * exp(1) * 0.2 * (13.495 * exp(-12.495) - 18.495 * exp(-17.495))}]
    near [measure::crrc_tail 0.18 200e-9 2.499e-6 3.499e-6] $expected 1e-9
} -result 1

test tail-undershoot {a level 40 uV below the baseline in each window reads as -40 uV} -body {
    set wave [train_wave $search_times $search_origins {0.18 0.18 0.18} {2.5e-6 3.5e-6} -40e-6]
    near [dict get [trim::train_tail $wave] tail] -40e-6 0.5e-6
} -result 1

test tail-overshoot {a level 25 uV above the baseline reads as +25 uV} -body {
    set wave [train_wave $search_times $search_origins {0.18 0.18 0.18} {2.5e-6 3.5e-6} 25e-6]
    near [dict get [trim::train_tail $wave] tail] 25e-6 0.5e-6
} -result 1

test tail-window-each {the window follows each step, so a level after the second alone counts a third} -body {
    set wave [train_wave $search_times $search_origins {0.18 0.18 0.18}]
    set values [lmap t [dict get $wave time] v [dict get $wave value] {
        expr {$t >= 14.5e-6 + 2.5e-6 && $t <= 14.5e-6 + 3.5e-6 ? $v - 90e-6 : $v}
    }]
    dict set wave value $values
    set found [trim::train_tail $wave]
    list [near [dict get $found tail] -30e-6 0.5e-6] [near [dict get $found spread] 90e-6 1e-6]
} -result {1 1}

test tail-window-late {a level outside 2.5 to 3.5 us after the steps does not count} -body {
    set wave [train_wave $search_times $search_origins {0.18 0.18 0.18} {3.6e-6 4.6e-6} -200e-6]
    near [dict get [trim::train_tail $wave] tail] 0 0.5e-6
} -result 1

test tail-amplitude {the ideal tail scales with each step's own amplitude} -body {
    # unequal steps in both orders give the same zero, because each pulse's own tail is taken out
    set rising [train_wave $search_times $search_origins {0.10 0.18 0.30}]
    set falling [train_wave $search_times $search_origins {0.30 0.18 0.10}]
    list [near [dict get [trim::train_tail $rising] tail] 0 0.3e-6] [near [dict get [trim::train_tail $falling] tail] 0 0.3e-6]
} -result {1 1}

test tail-missing {a search train with a missing step fails} -body {
    set wave [train_wave $search_times [lrange $search_origins 0 1] {0.18 0.18}]
    trim::train_tail $wave
} -returnCodes error -match glob -result {no positive pulse*}

test tail-short {a run that ends before the last window fails} -body {
    set wave [train_wave [span 0 30e-6 5e-9] $search_origins {0.18 0.18 0.18}]
    trim::train_tail $wave
} -returnCodes error -match glob -result {*outside the run*}

# undershoot cases

test cases-list {eight undershoot cases: 10% and 80% of full scale in each gain at 10 and 30 pF} -body {
    lmap case [trim::pulse_cases 1 7] {
        list [dict get $case gain] [format %.3g [dict get $case q]] [dict get $case cdet] [dict get $case pzc_code] [dict get $case peak_code]
    }
} -result {{1 2e-14 10e-12 7 1} {1 2e-14 30e-12 7 1} {1 1.6e-13 10e-12 7 1} {1 1.6e-13 30e-12 7 1} {0 4e-13 10e-12 7 1} {0 4e-13 30e-12 7 1} {0 3.2e-12 10e-12 7 1} {0 3.2e-12 30e-12 7 1}}

# a single detector pulse at 0.3 us with a tail of -level from 2.7 us to the end of the run
proc single {level {a 0.36}} {
    return [train_wave [span 0 6.3e-6 5e-9] {0.306e-6} [list $a] {2.4e-6 6.0e-6} [expr {-$level}]]
}

test cases-every {every case is judged, in the order of the cases, whichever is worst} -body {
    set small [single 0.36e-3]
    set large [single 1.8e-3]
    set none [single 0.0]
    list [lmap value [trim::undershoots [list $small $large $none]] {format %.3f $value}] \
         [lmap value [trim::undershoots [list $none $large $small]] {format %.3f $value}]
} -result {{0.100 0.500 0.000} {0.000 0.500 0.100}}

test cases-tail {the signed tail of a case is the level in its window plus the pulse's own, in uV} -body {
    # the case's tail is printed as measured, own tail of 0.36 V (about 10 uV) included
    set own [expr {1e6 * [measure::crrc_tail 0.36 200e-9 2.494e-6 3.494e-6]}]
    list [near [dict get [trim::case_figures [single 50e-6]] tail_uv] [expr {$own - 50}] 0.3] \
         [near [dict get [trim::case_figures [single -30e-6]] tail_uv] [expr {$own + 30}] 0.3] [expr {$own > 9}]
} -result {1 1 1}

test cases-failed {a case without a pulse fails the whole list} -body {
    trim::undershoots [list [single 0.0] [train_wave [span 0 6.3e-6 5e-9] {} {}]]
} -returnCodes error -match glob -result {no positive pulse*}

# trains

set train_case [trim::train_case 0 2e-12 2e-6 5 1 7]
set train_times [span 0 [trim::train_stop $train_case] 20e-9]
set train_origins [lmap index {0 1 2 3 4} {expr {0.306e-6 + $index * 2e-6}}]

test train-case {a train from the detector starts at 0.3 us and is run one period past its last pulse} -body {
    list [format %.3g [dict get $train_case t0]] [dict get $train_case count] [format %.3g [trim::train_stop $train_case]]
} -result {3e-07 5 1.05e-05}

test train-pulses {each pulse is read against the baseline before the train, with the pile-up of the one before} -body {
    # the peak of a pulse 2 us after another sits on 11 exp(-10) of it, 0.05%
    set wave [train_wave $train_times $train_origins {0.18 0.18 0.18 0.18 0.18}]
    set amplitudes [trim::train_pulses $wave $train_case]
    list [near [lindex $amplitudes 0] 0.18 30e-6] [near [expr {[lindex $amplitudes end] - [lindex $amplitudes 0]}] 90e-6 10e-6] [llength $amplitudes]
} -result {1 1 5}

test train-fall {a train that falls by 3% is 3% lower at its last pulse, and each pulse is read} -body {
    # each pulse after the first carries 0.05% of pile-up
    set wave [train_wave $train_times $train_origins {0.180 0.1782 0.1773 0.1764 0.1746}]
    set amplitudes [trim::train_pulses $wave $train_case]
    set changes [lmap a $amplitudes {measure::relative_pct [lindex $amplitudes 0] $a}]
    list [lmap change $changes expected {0 -0.95 -1.45 -1.95 -2.95} {near $change $expected 0.02}] \
        [near [measure::change_pct [lindex $amplitudes 0] [lindex $amplitudes end]] 2.95 0.02]
} -result {{1 1 1 1 1} 1}

test train-rise {a train that rises by 2% reads +2% and a change of 2%} -body {
    set wave [train_wave $train_times $train_origins {0.180 0.181 0.182 0.183 0.1836}]
    set amplitudes [trim::train_pulses $wave $train_case]
    list [near [measure::relative_pct [lindex $amplitudes 0] [lindex $amplitudes end]] 2.05 0.02] \
         [near [measure::change_pct [lindex $amplitudes 0] [lindex $amplitudes end]] 2.05 0.02]
} -result {1 1}

test train-edge {a pulse missing from the train fails at the edge of its window} -body {
    set wave [train_wave $train_times [lrange $train_origins 0 3] {0.18 0.18 0.18 0.18}]
    trim::train_pulses $wave $train_case
} -returnCodes error -match glob -result {no positive pulse*edge of the window}

test train-short {a run that stops before the last window fails} -body {
    set wave [train_wave [span 0 9.5e-6 20e-9] $train_origins {0.18 0.18 0.18 0.18 0.18}]
    trim::train_pulses $wave $train_case
} -returnCodes error -match glob -result {*outside the run*}

test rate-scaled {the last pulse against ten times the last of the tenth train} -body {
    list [format %.2f [trim::scaled_change_pct {0.20 0.19} {0.020 0.0200}]] \
         [format %.2f [trim::scaled_change_pct {0.20 0.204} {0.020 0.0200}]] \
         [format %.2f [trim::scaled_change_pct {0.20 0.19} {0.019 0.0190}]]
} -result {5.00 2.00 0.00}

test rate-order {the tenth train is the reference, not the full one} -body {
    # 0.19 against 0.25 is 24%; the other way round it would be 31.6%
    format %.1f [trim::scaled_change_pct {0.2 0.19} {0.02 0.025}]
} -result 24.0

test rate-zero {a tenth train that never rises fails} -body {
    trim::scaled_change_pct {0.2 0.19} {0.0 0.0}
} -returnCodes error -result {reference amplitude is zero}

# resolution test

test crossing-between {the tail crosses zero a quarter of the way from code 7 to 8} -body {
    trim::crossing {300e-6 200e-6 100e-6 25e-6 -75e-6 -175e-6}
} -result 3.25

test crossing-sign {a tail that rises with the code does not cross the way the search reads it} -body {
    trim::crossing {-175e-6 -75e-6 25e-6 100e-6}
} -result {}

test crossing-none {a tail of one sign has no crossing} -body {
    trim::crossing {300e-6 200e-6 100e-6}
} -result {}

# runs at once

# batch on a stand-in simulator; returns the names it gave back and the most runs seen at once
proc batch_on {stand_in count jobs} {
    set folder [makeDirectory batch_work]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    set saved [list $::env(PATH) $runner::settings $runner::jobs]
    set ::env(PATH) "[file join $::here cases $stand_in]:$::env(PATH)"
    set ::env(SPICE_USERINIT_DIR) $folder
    set runner::settings [dict create header [makeFile "* header\n" batch_header.spice] netlist [makeFile "* netlist\n" batch_netlist.spice] dir $folder]
    set runner::jobs $jobs
    set runs [lmap index [lrange {0 1 2 3 4 5 6 7} 0 $count-1] {list run$index {{q 1e-12}} 1e-7 1e-9}]
    try {
        set results [trim::batch $runs]
    } finally {
        lassign $saved ::env(PATH) runner::settings runner::jobs
        unset ::env(SPICE_USERINIT_DIR)
    }
    set most 0
    set level 0
    foreach line [split [viewFile activity $folder] \n] {
        incr level [expr {$line eq "start" ? 1 : -1}]
        set most [expr {max($most, $level)}]
    }
    return [list [lsort [dict keys $results]] $most [llength [lindex [dict get $results run0] 0]]]
}

test batch-all {five runs, two at once, all come back with their waveforms} -body {
    batch_on slow_ngspice 5 2
} -result {{run0 run1 run2 run3 run4} 2 1}

test batch-failing {a run that fails stops the batch} -body {
    batch_on failing_ngspice 3 2
} -returnCodes error -match glob -result {ngspice failed in run run*}

cleanupTests
