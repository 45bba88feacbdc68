package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts model.tcl]
set cases [file join $here cases]
set work [makeDirectory model_work]
set netlist [makeFile "* empty netlist\n" model_netlist.spice]

set argv0 ""
source $script

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# a sweep of a known transfer function, 20 points a decade
proc sweep {numerator denominator {from 1e3} {to 10e6}} {
    set frequencies {}
    for {set frequency $from} {$frequency <= $to * 1.0001} {set frequency [expr {$frequency * pow(10, 0.05)}]} {
        lappend frequencies $frequency
    }
    return [list $frequencies [lmap frequency $frequencies {model::response $numerator $denominator $frequency}]]
}

# an ideal cr-rc pulse a (t/tp) exp(1 - t/tp) from start on a baseline, in 5 ns steps
proc crrc_wave {amplitude peaking start baseline} {
    set times {}
    set values {}
    for {set index 0} {$index <= 600} {incr index} {
        set time [expr {$index * 5e-9}]
        set t [expr {$time - $start}]
        lappend times $time
        lappend values [expr {$baseline + ($t > 0 ? $amplitude * $t / $peaking * exp(1.0 - $t / $peaking) : 0.0)}]
    }
    return [dict create time $times value $values]
}

# exp(-t/fall) - exp(-t/rise) from 0.3 us on a baseline, scaled to its own peak
proc two_exponential_wave {amplitude rise fall baseline} {
    set top [expr {$rise * $fall / ($fall - $rise) * log($fall / $rise)}]
    set scale [expr {$amplitude / (exp(-$top / $fall) - exp(-$top / $rise))}]
    set times {}
    set values {}
    for {set index 0} {$index <= 600} {incr index} {
        set time [expr {$index * 5e-9}]
        set t [expr {$time - 0.3e-6}]
        lappend times $time
        lappend values [expr {$baseline + ($t > 0 ? $scale * (exp(-$t / $fall) - exp(-$t / $rise)) : 0.0)}]
    }
    return [dict create time $times value $values]
}

# runs model.tcl in a child shell without the sign-off tool's variables; returns {exit code, last line}
proc model_run {arguments {path ""}} {
    set saved $::env(PATH)
    if {$path ne ""} {
        set ::env(PATH) "$path:$saved"
    }
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code 0
    if {[catch {exec tclsh $::script {*}$arguments 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set ::env(PATH) $saved
    return [list $code [lindex [split [string trim $output] \n] end]]
}

# fits

test fit-preamp {a charge amplifier's decay and rise come back from its sweep} -body {
    lassign [sweep {-2.5e6} [list 1.0 [expr {500e-9 + 7e-9}] [expr {500e-9 * 7e-9}]]] frequencies values
    set fit [model::fit $frequencies $values 0 2]
    lassign [model::time_constants [dict get $fit denominator]] slow fast
    list [near [lindex [dict get $fit numerator] 0] -2.5e6] [near $slow 500e-9] [near $fast 7e-9]
} -result {1 1 1}

test fit-pzc {the pzc's zero, pole and stray pair come back in their places} -body {
    set numerator [list 0.19 [expr {0.19 * (480e-9 + 20e-9)}] [expr {0.19 * 480e-9 * 20e-9}]]
    set denominator [list 1.0 [expr {200e-9 + 17e-9}] [expr {200e-9 * 17e-9}]]
    lassign [sweep $numerator $denominator] frequencies values
    set fit [model::fit $frequencies $values 2 2]
    set gain [lindex [dict get $fit numerator] 0]
    set zeros [model::time_constants [lmap coefficient [dict get $fit numerator] {expr {$coefficient / $gain}}]]
    set poles [model::time_constants [dict get $fit denominator]]
    list [near $gain 0.19] [near [lindex $zeros 0] 480e-9] [near [lindex $zeros 1] 20e-9] [near [lindex $poles 0] 200e-9] [near [lindex $poles 1] 17e-9]
} -result {1 1 1 1 1}

test fit-shaper-feedthrough {a right-half-plane zero keeps its sign} -body {
    lassign [sweep [list -2.0 [expr {2.0 * 7e-9}]] [list 1.0 [expr {170e-9 + 2e-9}] [expr {170e-9 * 2e-9}]]] frequencies values
    set fit [model::fit $frequencies $values 1 2]
    lassign [dict get $fit numerator] gain slope
    list [near $gain -2.0] [near [expr {$slope / $gain}] -7e-9]
} -result {1 1}

test fit-too-few {a fit with fewer points than unknowns fails} -body {
    model::fit {1e3} {{1.0 0.0}} 2 2
} -returnCodes error -match glob -result {a fit of 2 zeros and 2 poles needs more than 1 points}

test fit-unequal {frequencies and values of different counts fail} -body {
    model::fit {1e3 1e4 1e5} {{1.0 0.0} {1.0 0.0}} 0 1
} -returnCodes error -match glob -result {3 frequencies against 2 values}

test time-constants-complex {complex poles are refused} -body {
    model::time_constants {1.0 1e-9 1e-12}
} -returnCodes error -match glob -result {the fitted poles are not two real poles*}

# amplitudes and errors

test amplitude-crrc {a cr-rc pulse on a baseline reads its amplitude} -body {
    set wave [crrc_wave 0.3 200e-9 0.3e-6 1.2]
    near [lindex [model::amplitudes [list $wave]] 0] 0.3 1e-3
} -result 1

test amplitude-double {twice the pulse reads twice the amplitude} -body {
    lassign [model::amplitudes [list [crrc_wave 0.15 200e-9 0.3e-6 1.2] [crrc_wave 0.3 200e-9 0.3e-6 1.2]]] single double
    near [expr {$double / $single}] 2.0 1e-3
} -result 1

test amplitude-rise-fall {a fast rise with a slow fall and a slow rise with a fast fall read their amplitude} -body {
    lassign [model::amplitudes [list [two_exponential_wave 0.2 20e-9 400e-9 1.0] [two_exponential_wave 0.2 150e-9 200e-9 1.0]]] first second
    list [near $first 0.2 1e-3] [near $second 0.2 1e-3]
} -result {1 1}

test amplitude-negative {a pulse that goes below its baseline fails} -body {
    model::amplitudes [list [crrc_wave -0.3 200e-9 0.3e-6 1.2]]
} -returnCodes error -match glob -result {no positive pulse*}

test error-sign {a model 1% high is +1% and 1% low is -1%} -body {
    lmap error [model::errors {0.2 0.2} {0.202 0.198}] {format %.6f $error}
} -result {1.000000 -1.000000}

test error-swapped {the transistors are the reference, so swapping the lists changes the figure} -body {
    lmap error [model::errors {0.2} {0.25}] {format %.3f $error}
} -result {25.000}

test worst-orders {the largest absolute error is picked in either order} -body {
    list [model::worst {1.0 -2.5}] [model::worst {-2.5 1.0}] [model::worst {0.5 2.0 -1.0}]
} -result {2.5 2.5 2.0}

test errors-unequal {amplitudes of different counts fail} -body {
    model::errors {0.2 0.3} {0.2}
} -returnCodes error -match glob -result {1 model amplitudes against 2 from the transistors}

test errors-none {no amplitudes fail} -body {
    model::worst {}
} -returnCodes error -result {no errors to choose from}

# random train

test arrivals-seeded {the same seed gives the same arrivals and another seed others} -body {
    set first [model::arrivals 50 500e3 0.3e-6 7]
    set again [model::arrivals 50 500e3 0.3e-6 7]
    set other [model::arrivals 50 500e3 0.3e-6 8]
    list [expr {$first eq $again}] [expr {$first ne $other}] [expr {[lindex $first 0] == 0.3e-6}]
} -result {1 1 1}

test arrivals-rate {ten thousand arrivals keep the mean rate within 3%} -body {
    set times [model::arrivals 10000 500e3 0.0 1]
    set rate [expr {9999 / [lindex $times end]}]
    list [expr {abs($rate / 500e3 - 1.0) < 0.03}] [expr {[lsort -real $times] eq $times}]
} -result {1 1}

test arrivals-bad {a train of no pulses fails} -body {
    model::arrivals 0 500e3 0.0 1
} -returnCodes error -match glob -result {a train needs a positive count and rate*}

test current-lone {a lone pulse is the fixture's trapezoid of charge q} -body {
    set points [model::train_current {1e-6} 2e-12]
    lmap value $points {format %.4g $value}
} -result {1e-06 0 1.002e-06 0.0002 1.01e-06 0.0002 1.012e-06 0}

test current-overlap {two pulses 5 ns apart add where they overlap} -body {
    set points [model::train_current {1e-6 1.005e-6} 2e-12]
    set level {}
    foreach {time value} $points {
        if {abs($time - 1.007e-6) < 1e-12} {
            set level $value
        }
    }
    format %.4g $level
} -result 0.0004

test current-charge {the current of a train integrates to its charge} -body {
    set points [model::train_current {1e-6 1.004e-6 1.5e-6} 2e-12]
    set area 0.0
    foreach {time value} [lrange $points 0 end-2] {next_time next_value} [lrange $points 2 end] {
        set area [expr {$area + 0.5 * ($value + $next_value) * ($next_time - $time)}]
    }
    format %.4g $area
} -result 6e-12

# the second pulse peaks 1.2 us after the first, whose tail is then 0.2 (6) exp(-5) = 8.1 mV
test train-amplitudes {each arrival reads the highest out up to the next, and a pulse on a tail reads the sum} -body {
    set lone [crrc_wave 0.2 200e-9 0.3e-6 1.0]
    set second [crrc_wave 0.2 200e-9 1.3e-6 0.0]
    set wave [dict create time [dict get $lone time] value [lmap a [dict get $lone value] b [dict get $second value] {expr {$a + $b}}]]
    lmap amplitude [model::train_amplitudes $wave {0.3e-6 1.3e-6} 1e-6 1.0] {format %.3f $amplitude}
} -result {0.200 0.208}

test train-short {a run that ends before the last pulse is read fails} -body {
    model::train_amplitudes [crrc_wave 0.2 200e-9 0.3e-6 1.0] {0.3e-6 2.5e-6} 1e-6 1.0
} -returnCodes error -match glob -result {the run ends at *}

test percentile-order {percentiles of a sorted list} -body {
    set sorted [lsort -real {5 1 4 2 3 6 7 8 9 10}]
    list [model::percentile $sorted 0.0] [model::percentile $sorted 0.5] [model::percentile $sorted 0.99]
} -result {1 6 10}

# ac files

test ac-read {an ac file gives frequencies and complex values per probe} -body {
    set path [makeFile " frequency real(v(a)) imag(v(a))\n 1.0e+03 2.0e+00 -1.0e+00\n 2.0e+03 1.5e+00 -5.0e-01\n" ac_good.txt]
    model::read_ac $path 1
} -result {{1000.0 2000.0} {{{2.0 -1.0}} {{1.5 -0.5}}}}

test ac-garbled {a garbled number fails} -body {
    set path [makeFile " frequency real(v(a)) imag(v(a))\n 1.0e+03 2.0e+00 -1.0e+00\n 2.0e+03 1.5e+0# -5.0e-01\n" ac_garbled.txt]
    model::read_ac $path 1
} -returnCodes error -match glob -result {garbled line in *}

test ac-columns {a row with a missing column fails} -body {
    set path [makeFile " 1.0e+03 2.0e+00 -1.0e+00\n 2.0e+03 1.5e+00\n" ac_short.txt]
    model::read_ac $path 1
} -returnCodes error -match glob -result {garbled line in *}

test ac-missing {a missing ac file fails} -body {
    model::read_ac [file join $work no_such.txt] 3
} -returnCodes error -match glob -result {no ac file *}

test ac-backwards {a sweep whose frequency does not rise fails} -body {
    set path [makeFile " 2.0e+03 2.0e+00 -1.0e+00\n 1.0e+03 1.5e+00 -5.0e-01\n" ac_backwards.txt]
    model::read_ac $path 1
} -returnCodes error -match glob -result {frequency does not rise*}

# the bench as a command

test kit-unknown {a kit that is not on this machine fails} -body {
    model_run [list bench -kit nokit -process tt -vdd 3.3 -temp 27 -netlist $netlist -dir $work]
} -result {2 {model: unknown kit nokit (known: ihp-sg13g2)}}

test netlist-missing {a missing netlist fails} -body {
    model_run [list bench -kit ihp-sg13g2 -process tt -vdd 3.3 -temp 27 -netlist [file join $work no_such.spice] -dir $work]
} -result [list 2 "model: no netlist [file join $work no_such.spice]"]

test osdi-missing {a missing compiled model fails} -body {
    model_run [list bench -kit ihp-sg13g2 -process tt -vdd 3.3 -temp 27 -netlist $netlist -dir $work -osdi [file join $work no_such.osdi]]
} -result [list 2 "model: no compiled model [file join $work no_such.osdi]"]

test count-garbled {a train of no pulses fails} -body {
    model_run [list train -kit ihp-sg13g2 -process tt -vdd 3.3 -temp 27 -netlist $netlist -dir $work -count none]
} -result {2 {model: -count takes a positive integer, not none}}

test mode-unknown {an unknown mode fails} -body {
    model_run [list fit]
} -result {2 {model: usage: model.tcl bench|train ?-option value ...?}}

test simulator-garbled {garbled simulator output fails} -body {
    lassign [model_run [list bench -kit ihp-sg13g2 -process tt -vdd 3.3 -temp 27 -netlist $netlist -dir $work] [file join $cases garbled_ngspice]] code message
    list $code [string match "model: garbled line*" $message]
} -result {2 1}

test simulator-failing {a simulation that stops fails} -body {
    lassign [model_run [list bench -kit ihp-sg13g2 -process tt -vdd 3.3 -temp 27 -netlist $netlist -dir $work] [file join $cases failing_ngspice]] code message
    list $code [string match "model: ngspice failed in run peak*" $message]
} -result {2 1}

removeFile model_netlist.spice
removeDirectory model_work
cleanupTests
