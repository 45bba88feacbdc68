package require tcltest 2.5
namespace import tcltest::*

# the search on the front end itself, with Rp made 2% high or low in a copy of the pzc
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
set script [file join $root scripts trim.tcl]
set work [makeDirectory trim_offset]

# a copy of the pzc whose ten units are rf_unit scaled in length, and a netlist around it
proc offset_netlist {name scale} {
    set folder [file join $::work $name]
    file mkdir $folder
    set stream [open [file join $::root cells rf_unit.spice] r]
    set unit [read $stream]
    close $stream
    regsub -all {\.subckt rf_unit } $unit {.subckt rf_unit_offset } unit
    regsub -all {\.ends rf_unit} $unit {.ends rf_unit_offset} unit
    set unit [regsub -all {l=9\.4u} $unit "l=[format %.4g [expr {9.4 * $scale}]]u"]
    set stream [open [file join $::root cells pzc.spice] r]
    set pzc [read $stream]
    close $stream
    set pzc [string map [list ".include rf_unit.spice" ".include rf_unit_offset.spice" " rf_unit\n" " rf_unit_offset\n"] $pzc]
    foreach {file text} [list rf_unit_offset.spice $unit pzc.spice $pzc] {
        set stream [open [file join $folder $file] w]
        puts -nonewline $stream $text
        close $stream
    }
    set stream [open [file join $folder netlist.spice] w]
    foreach cell {bias fbbias core preamp shaper} {
        puts $stream ".include \"[file join $::root cells $cell.spice]\""
    }
    puts $stream ".include \"[file join $folder pzc.spice]\""
    close $stream
    return [file join $folder netlist.spice]
}

# runs the three searches at once and returns each pzc code
proc searches {} {
    set runs {}
    foreach {name scale} {nominal 1.0 high 1.02 low 0.98} {
        set netlist [offset_netlist $name $scale]
        set arguments [list trim -kit ihp-sg13g2 -process tt -vdd 3.3 -temp 27 -netlist $netlist -dir [file join $::work $name run]]
        lappend runs $name [open |[list tclsh $::script {*}$arguments 2>@1] r]
    }
    set codes {}
    foreach {name channel} $runs {
        set text [read $channel]
        if {[catch {close $channel} message]} {
            error "the trim of the $name copy failed: $text $message"
        }
        if {![regexp {pzc_code = (\d+)} $text -> code]} {
            error "the trim of the $name copy printed no code: $text"
        }
        dict set codes $name $code
    }
    return $codes
}

set codes [searches]

test offset-high {Rp 2% high makes the search pick two codes lower} -body {
    expr {[dict get $codes nominal] - [dict get $codes high]}
} -result 2

test offset-low {Rp 2% low makes the search pick two codes higher} -body {
    expr {[dict get $codes low] - [dict get $codes nominal]}
} -result 2

removeDirectory trim_offset
cleanupTests
