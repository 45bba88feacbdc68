package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build tests]
tcltest::configure -testdir $here -tmpdir [file normalize [file join $here .. build tests]] -singleproc 1 {*}$argv

# runAllTests reports the running totals at each clean-up; the last are printed again as one closing line
set totals {Passed 0 Failed 0 Skipped 0}
rename tcltest::cleanupTests tcltest::cleanupTestsOriginal
proc tcltest::cleanupTests {args} {
    foreach key {Passed Failed Skipped} {
        dict set ::totals $key $tcltest::numTests($key)
    }
    uplevel 1 [list tcltest::cleanupTestsOriginal {*}$args]
}
tcltest::runAllTests
puts "tcltest: [dict get $totals Passed] passed, [dict get $totals Failed] failed, [dict get $totals Skipped] skipped"
exit [expr {[dict get $totals Failed] > 0}]
