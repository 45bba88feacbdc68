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

# the run's table and report
test rows-known {every line of the table reads in order, named by its item or its stretch note, with the tool's status} -body {
    set rows [datasheet::read_rows [file join $cases datasheet_report.json] [file join $cases datasheet_table.md]]
    list [lmap row $rows {dict get $row name}] [lmap row $rows {dict get $row status}] \
        [dict get [lindex $rows 0] limit] [lmap row $rows {dict get $row open}] [dict get [lindex $rows end] about]
} -result {{peaking_time enc_stretch gain_change_to_high model_agreement}\
 {{met on the schematic} {missed on the schematic (stretch)} {missed on the schematic} {not measured}}\
 {at least 160, at most 240} {0 0 1 0} {peak amplitude of the Verilog-A model against the transistors | at 2 pC}}

test rows-short {a table with fewer rows than the report has items fails} -body {
    datasheet::read_rows [file join $cases datasheet_report.json] [file join $cases datasheet_table_short.md]
} -returnCodes error -match glob -result {*has 1 binding rows but*has 3 items of rows, so they cannot be matched}

test rows-garbled-report {a garbled report fails} -body {
    datasheet::read_rows [file join $cases datasheet_report_garbled.json] [file join $cases datasheet_table.md]
} -returnCodes error -match glob -result {garbled report*}

test rows-missing-table {a missing table fails} -body {
    datasheet::read_rows [file join $cases datasheet_report.json] [file join $cases no_such_table.md]
} -returnCodes error -match glob -result {no table at*}

test rows-garbled-table {a line of the table with a cell too few fails} -body {
    set path [makeFile "[join [lrange [split [tcltest::viewFile [file join $cases datasheet_table.md]] \n] 0 1] \n]\n| power | at most 4 | 3.28 | mW | typical | 3.28 | met on the schematic |\n" table.md]
    datasheet::read_table $path
} -returnCodes error -match glob -result {garbled line in*} -cleanup {
    removeFile table.md
}

# values by corner
test corners-known {each row's least and greatest value at each corner, in either order of the lines} -body {
    set values [datasheet::read_values [file join $cases datasheet_values.csv]]
    lassign [datasheet::by_corner $values] corners found
    lassign [datasheet::by_corner [lreverse $values]] reversed_corners reversed
    list $corners [dict get $found peaking_time typical] [dict get $reversed peaking_time typical] \
        [dict get $found peaking_time fast] [dict get $found function_ratio] $reversed_corners
} -result {{typical slow fast} {199.07 201.287} {199.07 201.287} {189.692 189.692} {fast {19.8713 19.8713}} {fast slow typical}}

cleanupTests
