package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts trim.tcl]
set cases [file join $here cases]
set work [makeDirectory trim_work]
set netlist [makeFile "* empty netlist\n" trim_netlist.spice]

# runs trim.tcl in a child shell without the sign-off tool's variables; returns {exit code, last line of stderr}
proc trim_run {arguments {path ""}} {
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

proc standalone {args} {
    return [list trim -kit ihp-sg13g2 -process tt -vdd 3.3 -temp 27 -netlist $::netlist -dir $::work {*}$args]
}

test kit-unknown {a kit that is not on this machine fails} -body {
    trim_run [list trim -kit nokit -process tt -vdd 3.3 -temp 27 -netlist $netlist -dir $work]
} -result {2 {trim: unknown kit nokit (known: ihp-sg13g2)}}

test corner-unknown {an unknown process corner fails} -body {
    trim_run [list trim -kit ihp-sg13g2 -process xx -vdd 3.3 -temp 27 -netlist $netlist -dir $work]
} -result {2 {trim: unknown process corner xx (known: tt ss ff sf fs)}}

test passive-unknown {an unknown resistor corner fails} -body {
    trim_run [standalone -res worst]
} -result {2 {trim: unknown res corner worst (known: typ wcs bcs)}}

test netlist-missing {a missing netlist fails} -body {
    trim_run [list trim -kit ihp-sg13g2 -process tt -vdd 3.3 -temp 27 -netlist [file join $work no_such.spice] -dir $work]
} -result [list 2 "trim: no netlist [file join $work no_such.spice]"]

test jobs-garbled {a count of runs that is no count fails} -body {
    trim_run [standalone -jobs two]
} -result {2 {trim: -jobs takes a count of runs, not two}}

test jobs-zero {no runs at once fails} -body {
    trim_run [standalone -jobs 0]
} -result {2 {trim: -jobs takes a count of runs, not 0}}

test mode-unknown {an unknown mode fails} -body {
    trim_run [list calibrate]
} -result {2 {trim: usage: trim.tcl trim|bench|mismatch|resolution|ratescan ?-option value ...?}}

test simulator-garbled {garbled simulator output fails} -body {
    lassign [trim_run [standalone] [file join $cases garbled_ngspice]] code message
    list $code [string match "trim: garbled line*" $message]
} -result {2 1}

test simulator-failing {a simulation that stops fails} -body {
    lassign [trim_run [standalone] [file join $cases failing_ngspice]] code message
    list $code [string match "trim: ngspice failed in run peak*" $message]
} -result {2 1}

test input-kept {a failed run leaves the netlist as it was} -body {
    trim_run [standalone] [file join $cases garbled_ngspice]
    viewFile trim_netlist.spice
} -result {* empty netlist}

# the search alone, on a made-up tail that crosses zero between two codes
namespace eval trim {}
set argv0 ""
source $script
proc trim::tail {peak code} {
    return [dict create tail [expr {$::crossing - $code}]]
}

foreach {crossing expected} {5.5 5 10.2 10 0.5 0 15.5 15 8.01 8 7.99 7} {
    test search-$crossing "the search returns the last code before the tail turns negative ($crossing)" -body {
        lindex [trim::search 1] 0
    } -result $expected
}

test search-steps {the search tries 8 first and halves its step} -body {
    set crossing 5.5
    set trials {}
    foreach {trial sign} [lindex [trim::search 1] 1] {
        lappend trials $trial
    }
    set trials
} -result {8 4 6 5}

# charge gain on a cr-rc pulse of 200 ns from the detector at 0.3 us, 1.87 mV/fC for 100 fC
proc detector_pulse {amplitude} {
    set times {}
    set values {}
    for {set index 0} {$index <= 600} {incr index} {
        set t [expr {$index * 5e-9}]
        set x [expr {max(0.0, ($t - 0.3e-6) / 200e-9)}]
        lappend times $t
        lappend values [expr {1.7 + $amplitude * $x * exp(1 - $x)}]
    }
    return [dict create time $times value $values]
}

test gain-pulse {the charge gain is the peak above the baseline over the charge} -body {
    expr {abs([trim::charge_gain [detector_pulse 0.187] 100e-15] - 1.87) < 1e-6}
} -result 1

test gain-no-pulse {a run whose out falls after the charge fails} -body {
    trim::charge_gain [detector_pulse -0.187] 100e-15
} -returnCodes error -match glob -result {no positive pulse*}

test gain-no-charge {a charge that is not positive fails} -body {
    trim::charge_gain [detector_pulse 0.187] 0
} -returnCodes error -result {charge 0 is not positive}

removeFile trim_netlist.spice
removeDirectory trim_work
cleanupTests
