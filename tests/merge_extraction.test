package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts merge_extraction.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# the merged netlist of a case as {name line} pairs, capacitors keyed by their nets
proc merged {case} {
    set target [file join [temporaryDirectory] merged.spice]
    merge::run [file join $::cases $case] $target
    set stream [open $target r]
    set lines [split [read $stream] \n]
    close $stream
    file delete $target
    set table [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match Cm* [lindex $words 0]]} {
            dict set table [lsort [lrange $words 1 2]] [lindex $words 3]
        } elseif {[string match X* [lindex $words 0]]} {
            dict set table [lindex $words 0] $line
        }
    }
    return $table
}

proc param {line key} {
    regexp "\\m$key=(\\S+)" $line -> text
    return [merge::value $text]
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * abs($expected) + 1e-24}]
}

test merge-fingers {three parallel fingers, one reversed, are one device with their areas on the right side} -body {
    set line [dict get [merged extraction_small.spice] X0]
    list [near [param $line w] 30e-6] [near [param $line ng] 3] [near [param $line ad] 3e-12] [near [param $line as] 9e-12] \
        [near [param $line pd] 6e-6] [lrange $line 1 4]
} -result {1 1 1 1 1 {out in vdd vdd}}

test merge-single-device {a device with no twin is left as drawn} -body {
    set line [dict get [merged extraction_small.spice] X3]
    list [near [param $line w] 2e-6] [regexp {ng=} $line]
} -result {1 0}

test merge-strips {three strips in series are one resistor with six contacts} -setup {
    set spec [merge::contact rhigh]
} -body {
    set table [merged extraction_small.spice]
    set line [dict get $table X4]
    list [lrange $line 1 4] [near [param $line l] 40e-6] [near [param $line rzspec] [expr {3 * $spec}]] \
        [dict exists $table X5] [dict exists $table X6]
} -result {{gate local vss rhigh} 1 1 0 0}

test merge-strip-at-device {a strip whose end meets another device is not merged into the chain} -body {
    set line [dict get [merged extraction_small.spice] X8]
    list [lrange $line 1 4] [near [param $line l] 5e-6] [regexp {rzspec=} $line]
} -result {{local out vss rppd} 1 0}

test merge-inner-capacitance {a coupling of a node inside a chain goes to the chain's ends by its place} -body {
    set table [merged extraction_small.spice]
    # net_a sits 10 of 40 um along from gate, net_b 20 of 40 um
    list [near [dict get $table {gate vss}] 3e-15] [near [dict get $table {local vss}] 1e-15] \
        [near [dict get $table {gate out}] 1e-15] [near [dict get $table {local out}] 1e-15] \
        [near [dict get $table {in out}] 0.5e-15] [near [dict get $table {body vss}] 3e-15]
} -result {1 1 1 1 1 1}

test merge-inner-to-inner {a coupling between two nodes of one chain is lost only where both ends meet} -body {
    set table [merged extraction_small.spice]
    # 1 fF from net_a (0.75 gate) to net_b (0.5 gate): 0.75*0.5 + 0.25*0.5 onto gate-local
    near [dict get $table {gate local}] [expr {1e-15 * (0.75 * 0.5 + 0.25 * 0.5)}]
} -result 1

test merge-missing {a missing extraction is an error and writes nothing} -body {
    set target [file join [temporaryDirectory] none.spice]
    file delete -force $target
    list [catch {merge::run [file join $cases no_such.spice] $target} message] [string match "cannot read*" $message] \
        [file exists $target]
} -result {1 1 0}

test merge-garbled {a capacitor line without its value is an error and writes nothing} -body {
    set target [file join [temporaryDirectory] garbled.spice]
    file delete -force $target
    list [catch {merge::run [file join $cases extraction_garbled.spice] $target} message] \
        [string match "capacitor line not understood*" $message] [file exists $target]
} -result {1 1 0}

test merge-no-cell {a file with no subcircuit is an error} -body {
    list [catch {merge::run [file join $cases wave_good.txt] [file join [temporaryDirectory] none.spice]} message] \
        [string match "no subcircuit*" $message]
} -result {1 1}

test merge-command-usage {the command with a wrong argument count exits with 2} -body {
    list [catch {exec tclsh [file join [file dirname [info script]] .. scripts merge_extraction.tcl] one} message] \
        [string match "*usage*" $message]
} -result {1 1}

cleanupTests
