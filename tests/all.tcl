package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build tests]
tcltest::configure -testdir $here -tmpdir [file normalize [file join $here .. build tests]] -singleproc 1 {*}$argv

# a failing test listed in tests/misses is reported as a listed miss and does not fail the run
set misses {}
set stream [open [file join $here misses] r]
foreach line [split [read $stream] \n] {
    if {[regexp {^\s*([\w.-]+)\s+(\S.*)$} $line -> name reason] && ![string match #* $name]} {
        dict set misses $name $reason
    }
}
close $stream

set failed {}
set ran {}
rename tcltest::test tcltest::test_unwatched
proc tcltest::test {name args} {
    lappend ::ran $name
    set before $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::test_unwatched $name {*}$args]
    if {$tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    }
}

# runAllTests reports the running totals at each clean-up; the last are kept for the closing line,
# and a test file that stops on an error never reaches its own clean-up
set totals {Passed 0 Failed 0 Skipped 0}
set finished 0
rename tcltest::cleanupTests tcltest::cleanupTestsOriginal
proc tcltest::cleanupTests {args} {
    foreach key {Passed Failed Skipped} {
        dict set ::totals $key $tcltest::numTests($key)
    }
    if {$args eq {}} {
        incr ::finished
    }
    uplevel 1 [list tcltest::cleanupTestsOriginal {*}$args]
}
tcltest::runAllTests
set files [llength [tcltest::GetMatchingFiles]]
if {$finished < $files} {
    puts "[expr {$files - $finished}] of $files test files stopped on an error"
    lappend failed "a test file"
}

set unlisted {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend unlisted $name
    }
}
foreach name [dict keys $misses] {
    if {$name in $ran && $name ni $failed} {
        puts "listed miss $name passed: take it off tests/misses"
        lappend unlisted $name
    }
}
puts "tcltest: [dict get $totals Passed] passed, [dict get $totals Failed] failed, [dict get $totals Skipped] skipped"
exit [expr {[llength $unlisted] > 0 || [dict get $totals Failed] > [llength $failed]}]
