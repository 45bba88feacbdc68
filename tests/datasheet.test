package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts datasheet.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# values file
test values-known {every line of a values file reads, with its corner and condition} -body {
    set rows [datasheet::read_values [file join $cases datasheet_values.csv]]
    set last [lindex $rows end]
    list [llength $rows] [dict get [lindex $rows 1] value] [dict get $last where] [dict get $last unit]
} -result {5 199.07 {fast cdet=10p} {}}

test values-garbled {a value that is no number fails} -body {
    datasheet::read_values [file join $cases datasheet_values_garbled.csv]
} -returnCodes error -match glob -result {garbled line*2O9.242*}

test values-missing {a missing values file fails} -body {
    datasheet::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {no values file at*}

# waveforms
test wrdata-known {a pulse reads in us and in mV above the mean of its baseline} -body {
    set pairs [datasheet::pulse_data [file join $cases datasheet_pulse.txt]]
    lassign [lindex $pairs 3] time height
    list [llength $pairs] [near $time 0.5 1e-9] [near $height 200.0 1e-6] [near [lindex $pairs 4 1] 100.0 1e-6]
} -result {6 1 1 1}

test wrdata-garbled {a garbled waveform fails} -body {
    datasheet::pulse_data [file join $cases datasheet_pulse_garbled.txt]
} -returnCodes error -match glob -result {garbled line*}

test wrdata-missing {a missing waveform fails} -body {
    datasheet::pulse_data [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {no waveform file*}

# provenance
test provenance-known {a provenance file gives its commit and the state of its tree} -body {
    set found [datasheet::read_provenance [file join $cases datasheet_good.run]]
    list [string range [dict get $found commit] 0 6] [dict get $found clean] [dict get $found command]
} -result {1ac7eee yes {signoff run signoff/afe.toml}}

test provenance-missing {a run folder without its provenance file is refused} -body {
    datasheet::read_provenance [file join $cases no_such.run]
} -returnCodes error -match glob -result {no provenance file*}

test provenance-incomplete {a provenance file without its commit fails} -body {
    datasheet::read_provenance [file join $cases datasheet_no_commit.run]
} -returnCodes error -match glob -result {*gives no commit}

# logs
test printed-known {every value of a name reads in order, and a longer name is another name} -body {
    set stream [open [file join $cases datasheet_log.txt] r]
    set text [read $stream]
    close $stream
    list [datasheet::printed $text peaking_time_ns] [datasheet::printed $text tail_code8_uv] \
        [datasheet::printed_once $text supply_current log]
} -result {{199.07 201.287} -28.0993 -0.0009938349}

test printed-absent {a figure that a log does not print fails} -body {
    datasheet::printed_once "peak_code = 1\n" pzc_code log
} -returnCodes error -match glob -result {log prints pzc_code 0 times, not once}

# make trim-resolution's log, in the search's own window
test resolution-known {the tail at every code is read in the trim window, not in another} -body {
    set found [datasheet::resolution_curve [file join $cases datasheet_resolution]]
    set curve [dict get $found curve]
    list [expr {[llength $curve] / 2}] [lrange $curve 0 1] [lrange $curve end-1 end]
} -result {16 {0 60.5} {15 -60.5}}

test resolution-missing {a resolution folder without its log fails} -body {
    datasheet::resolution_curve $cases
} -returnCodes error -match glob -result {no provenance file*}

# configuration
test config-known {the rows and corners of a configuration and of the file it includes read} -body {
    set config [datasheet::read_config tests/cases/datasheet_config.toml]
    set rows [dict get $config rows]
    list [dict get $config corners] [lmap row $rows {dict get $row name}] [dict get [lindex $rows 0] corners] \
        [dict get [lindex $rows 0] file] [datasheet::limit_text [lindex $rows 1]]
} -result {{typical slow} {power ratio_centre} typical tests/cases/datasheet_limits.toml {at least 19.8, at most 20.2}}

# judging a row
set row {name peaking_time min 160 max 240 unit ns}
set item {name peaking_time status pass}

test judge-range {several values at a corner give their range, in either order} -body {
    set values [datasheet::read_values [file join $cases datasheet_values.csv]]
    set found [datasheet::judge $row {typical slow fast} $values $item "extracted core"]
    set reversed [datasheet::judge $row {typical slow fast} [lreverse $values] $item "extracted core"]
    list [dict get $found cells typical] [dict get $reversed cells typical] [dict get $found cells fast] [dict get $found status]
} -result {{199.1 to 201.3} {199.1 to 201.3} 189.7 met}

test judge-missed {a value beyond the limit is missed, and must agree with the run} -body {
    set values [list {row peaking_time where slow value 250.0 unit ns netlist schematic}]
    set found [datasheet::judge $row slow $values {name peaking_time status fail pending {open}} source]
    list [dict get $found status] [catch {datasheet::judge $row slow $values $item source}]
} -result {{missed, open} 1}

test judge-not-measured {a row that the run has not measured yet prints as not measured} -body {
    dict get [datasheet::judge {name model_agreement max 3} {typical} {} {name model_agreement status fail} model] status
} -result {not measured}

test judge-lost {a row that passed in the run but has no value fails} -body {
    datasheet::judge $row {typical} {} $item source
} -returnCodes error -match glob -result {row peaking_time passed in the run but has no value*}

test judge-corner-missing {a row held at every corner with no value at one fails} -body {
    datasheet::judge $row {typical slow} [list {row peaking_time where typical value 200.0 unit ns netlist schematic}] $item source
} -returnCodes error -match glob -result {row peaking_time has no value at slow}

cleanupTests
