package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts noise_shares.tcl]
set cases [file join $here cases]
set argv0 ""
source $script
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc paths {groups group} {
    lsort [lmap device [dict get $groups $group] {dict get $device path}]
}

# the small case with one line added before .ends, or one line taken out
proc variant {name {add {}} {drop {}}} {
    set stream [open [file join $::cases noise_core_small.spice] r]
    set lines [split [read $stream] \n]
    close $stream
    if {$drop ne {}} {
        set lines [lsearch -all -inline -not -glob $lines "$drop *"]
    }
    if {$add ne {}} {
        set lines [linsert $lines [lsearch $lines .ends*] $add]
    }
    return [makeFile [join $lines \n] $name]
}

test group-small {every device of the made-up core lands in its group} -body {
    set groups [noise::core_groups [file join $cases noise_core_small.spice]]
    list [paths $groups input] [paths $groups input_cascode] [paths $groups fold_sink] [paths $groups fold_cascode] \
        [paths $groups load] [paths $groups load_cascode] [paths $groups follower] [paths $groups preamp_bias] \
        [paths $groups bias_filters] [paths $groups fold_cascode_filter] [paths $groups compensation] \
        [paths $groups gain_logic] [paths $groups rf_high] [paths $groups rf_unused] [paths $groups unused_switches] \
        [paths $groups pzc] [paths $groups dummies] [paths $groups ties]
} -result {x17 x4 x9 x2 x31 x5 {x6 x7} {x10 x11 x12 x8} x13 x14 x15 x16 {x40 x41 x42 x43 x45 x46} {x50 x51 x52} {x53 x55} {x60 x61 x62} x70 rfloat0}

test group-small-vectors {the core's devices are named as ngspice names their noise} -body {
    set groups [noise::core_groups [file join $cases noise_core_small.spice]]
    noise::vectors [concat [dict get $groups input] [dict get $groups bias_filters]]
} -result {onoise_n.xafe.xcore.x17.nsg13_hv_pmos onoise_n.xafe.xcore.x13.nr1}

# the core's schematic, flattened, against the members that the schematic deck listed by name
test group-schematic {the schematic core falls into the schematic deck's groups} -setup {
    set text {}
    foreach cell {rf_unit preamp pzc core} {
        set stream [open [file join $here .. cells $cell.spice] r]
        append text [read $stream] \n
        close $stream
    }
    set netlist [makeFile $text schematic_core.spice]
} -body {
    set groups [noise::core_groups $netlist]
    set counts [lmap group {input input_cascode fold_sink fold_cascode load load_cascode follower preamp_bias
        bias_filters rf_high rf_unused unused_switches pzc} {llength [dict get $groups $group]}]
    list $counts [paths $groups input] [paths $groups follower] [paths $groups bias_filters] \
        [lindex [paths $groups rf_high] 0] [noise::vectors [dict get $groups input]]
} -cleanup {
    removeFile schematic_core.spice
} -result {{1 1 1 1 1 1 2 8 4 12 114 114 60} xpreamp.xamp.xm1 {xpreamp.xamp.xm7 xpreamp.xamp.xm8} {xpreamp.xamp.xr2 xpreamp.xamp.xr4 xpreamp.xamp.xr6 xpreamp.xamp.xr7} xpreamp.xfeedback.xslice1.xm1 onoise_n.xafe.xcore.xpreamp.xamp.xm1.nsg13_hv_pmos}

test group-stray {a device that fits no group fails} -body {
    set netlist [variant stray.spice "X99 vss xpreamp_xamp_odd net_12 vss sg13_hv_nmos w=1u l=1u"]
    list [catch {noise::core_groups $netlist} message] $message
} -cleanup {
    removeFile stray.spice
} -result {1 {1 devices in no group: x99 (vss xpreamp_xamp_odd net_12 vss)}}

test group-empty {a core without its input device fails} -body {
    set netlist [variant no_input.spice {} X17]
    list [catch {noise::core_groups $netlist} message] $message
} -cleanup {
    removeFile no_input.spice
} -result {1 {no device of the core in group input}}

test group-unit-feed {a unit fed from neither vgf nor vgp fails} -body {
    set netlist [variant wrong_feed.spice "X98 vhold net_5 vss rhigh l=340u w=0.5u"]
    list [catch {noise::core_groups $netlist} message] $message
} -cleanup {
    removeFile wrong_feed.spice
} -result {1 {the unit on net_5 has 2 gate resistors}}

test group-second-high {two rf units on tied switches fail} -body {
    set netlist [variant two_high.spice "X97 fb vss net_7 vdd sg13_hv_pmos w=0.5u l=0.4u"]
    list [catch {noise::core_groups $netlist} message] $message
} -cleanup {
    removeFile two_high.spice
} -result {1 {2 rf units have a slice with tied gates, not one}}

test group-plain-resistor {a plain resistor in the core fails} -body {
    set netlist [variant plain.spice "R5 in vss 1k"]
    list [catch {noise::core_groups $netlist} message] $message
} -cleanup {
    removeFile plain.spice
} -result {1 {r5 is a plain resistor of 1k}}

test group-missing {a missing netlist fails} -body {
    list [catch {noise::core_groups [file join $cases no_such.spice]} message] [string match "no netlist *" $message]
} -result {1 1}

test group-no-core {a netlist without the core fails} -body {
    list [catch {noise::core_groups [file join $cases extraction_small.spice]} message] $message
} -result {1 {no subcircuit core in the netlist}}

# made-up simulator output: every device 1% of the total at 20 pF, and an input enc of
# 0.004 fC per pF of cdet + 10 pF at a gain of 2 mV/fC
test figures-known {the shares and the input capacitance of a known answer} -setup {
    set groups {}
    set vectors {}
    foreach group $noise::shares {
        dict set groups $group [list v_$group]
        lappend vectors v_$group
    }
    set lines {}
    foreach detector {10 20 30} {
        set power [expr {(0.004 * ($detector + 10) * 0.002) ** 2}]
        lappend lines "rest_$detector = 0.5" "highest_$detector = 0.7"
        if {$detector == 20} {
            lappend lines "total_20 = [expr {100 * $power}]"
            for {set index 0} {$index < [llength $vectors]} {incr index} {
                lappend lines "power_20_$index = $power"
            }
        } else {
            lappend lines "total_$detector = 1" "power_${detector}_0 = $power"
        }
    }
} -body {
    set values [noise::figures [join $lines \n] $groups $vectors 1]
    list [format %.4g [dict get $values noise_share_input_pct]] [format %.4g [dict get $values noise_share_rest_pct]] \
        [format %.4g [dict get $values input_capacitance_pf]] [format %.4g [dict get $values input_enc_20p_fc]] \
        [format %.4g [dict get $values enc_20p_fc]]
} -result {1 76 10 0.12 1.2}

test figures-dead-pulse {a pulse that gives no output fails} -body {
    set text "rest_10 = 0.7\nhighest_10 = 0.7\ntotal_10 = 1\npower_10_0 = 1\n"
    append text "rest_20 = 0.5\nhighest_20 = 0.7\ntotal_20 = 1\nrest_30 = 0.5\nhighest_30 = 0.7\ntotal_30 = 1\npower_30_0 = 1\n"
    list [catch {noise::figures $text [dict create input v] {} 1} message] $message
} -result {1 {the pulse gave no output at cdet 10 pF}}

test figures-missing-line {a device's noise missing from the output fails} -body {
    set text "rest_10 = 0.5\nhighest_10 = 0.7\ntotal_10 = 1\npower_10_0 = 1\n"
    append text "rest_20 = 0.5\nhighest_20 = 0.7\ntotal_20 = 1\npower_20_0 = 1\n"
    append text "rest_30 = 0.5\nhighest_30 = 0.7\ntotal_30 = 1\npower_30_0 = 1\n"
    list [catch {noise::figures $text [dict create input {a b}] {a b} 1} message] $message
} -result {1 {the simulator printed no power_20_1}}

# the command, in a child shell without the sign-off tool's variables
proc noise_run {arguments {path ""}} {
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

set work [makeDirectory noise_work]
set header [makeFile "* no models\n" noise_header.spice]

test command-missing-netlist {the bench with a missing netlist exits with 2} -body {
    noise_run [list bench -header $header -dir $work -netlist [file join $cases no_such.spice]]
} -result [list 2 "noise_shares: no netlist [file join $cases no_such.spice]"]

test command-failing-simulator {a simulation that stops fails the bench} -body {
    lassign [noise_run [list bench -header $header -dir $work -netlist [file join $cases noise_core_small.spice]] \
        [file join $cases failing_ngspice]] code message
    list $code [string match "noise_shares: ngspice failed: *Timestep too small*" $message]
} -result {2 1}

test command-silent-simulator {a simulation that prints no figures fails the bench} -body {
    noise_run [list bench -header $header -dir $work -netlist [file join $cases noise_core_small.spice]] \
        [file join $cases garbled_ngspice]
} -result {2 {noise_shares: the simulator printed no rest_10}}

test command-usage {an unknown mode exits with 2} -body {
    noise_run [list shares]
} -result {2 {usage: noise_shares.tcl bench|groups ?-netlist PATH? ?-header PATH? ?-dir PATH?}}

removeFile noise_header.spice
removeDirectory noise_work
cleanupTests
