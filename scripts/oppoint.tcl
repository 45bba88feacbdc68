#!/usr/bin/env tclsh
# usage: oppoint.tcl -netlist FILE -dir DIR ?-process tt -vdd 3.3 -temp 27 ...?
# writes the operating-point tables of doc/oppoint.rst to standard output
package require Tcl 8.6
set argv0 ""
source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval oppoint {
    variable defaults {-kit ihp-sg13g2 -process tt -vdd 3.3 -temp 27 -res typ -cap typ -leakage 1e-9}
    variable columns {ids vgs vds vth vdss gm}
    variable nodes {in xafe.pre xafe.x out xafe.vwell xafe.vhold xafe.vgf xafe.vgp}
}

# every segment of a feedback unit sits at the same point, so only the first is listed
proc oppoint::shown {path parent} {
    return [expr {$parent ne "rf_unit" || [string match *.xm1 $path]}]
}

# subcircuit definitions of a netlist and the files it includes, as {name {instance model ...}}
proc oppoint::definitions {path {found {}}} {
    set stream [open $path r]
    set text [string map [list "\n+" " "] [read $stream]]
    close $stream
    set inside {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".include"} {
            set name [string trim [lindex $words 1] {"'}]
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            set found [definitions $name $found]
        } elseif {$first eq ".subckt"} {
            set inside [lindex $words 1]
            dict set found $inside {}
        } elseif {$first eq ".ends"} {
            set inside {}
        } elseif {$inside ne {} && [string index $first 0] eq "x"} {
            set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            dict lappend found $inside $first [lindex $plain end]
        }
    }
    return $found
}

# every transistor below an instance, as {path model parent}
proc oppoint::transistors {definitions instance model {parent ""}} {
    if {[string match sg13_hv_?mos $model]} {
        return [list $instance $model $parent]
    }
    set found {}
    if {[dict exists $definitions $model]} {
        foreach {child part} [dict get $definitions $model] {
            lappend found {*}[transistors $definitions $instance.$child $part $model]
        }
    }
    return $found
}

proc oppoint::run {gain {code 8}} {
    variable columns
    variable nodes
    set dir [runner::option dir]
    set deck [file join $dir oppoint_${gain}_$code.sp]
    set log [file join $dir oppoint_${gain}_$code.log]
    set definitions [definitions [file normalize [runner::option netlist]]]
    set definitions [definitions [file join $trim::root benches fixture.spice] $definitions]
    set devices [transistors $definitions xafe afe]
    if {$devices eq {}} {
        error "no transistor below the afe cell"
    }
    set stream [open $deck w]
    puts $stream "* operating point, high_gain $gain, pzc_trim $code"
    puts $stream [runner::header]
    puts $stream ".include \"[file normalize [runner::option netlist]]\""
    puts $stream ".include \"[file join $trim::root benches fixture.spice]\""
    set params {}
    dict for {key value} [dict merge $trim::quiet [dict create gain $gain pzc_code $code]] {
        lappend params "$key=$value"
    }
    puts $stream ".param [join $params]"
    puts $stream ".control\nop"
    foreach {path model parent} $devices {
        if {[shown $path $parent]} {
            puts $stream "print [join [lmap column $columns {string cat @n. $path .n $model \[ $column \]}]]"
        }
    }
    foreach node $nodes {
        set name [lindex [split $node .] end]
        puts $stream "let level_$name = v($node)\necho \"level_$name = \$&level_$name\""
    }
    puts $stream ".endc\n.end"
    close $stream
    spice::spiceinit $dir
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed: $message; see $log"
    }
    set stream [open $log r]
    set text [read $stream]
    close $stream
    if {[set bad [measure::failures $text]] ne {}} {
        error "ngspice failed: [lindex $bad 0]; see $log"
    }
    if {[regexp -nocase {transient op} $text]} {
        error "the operating point converged only through a transient; see $log"
    }
    set levels {}
    dict for {name value} [measure::values $text [lmap node $nodes {string cat level_ [lindex [split $node .] end]}]] {
        lappend levels [string range $name 6 end] $value
    }
    return [list [devices $text] $levels]
}

# printed device parameters, as {path {param value ...}}
proc oppoint::devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^@n\.(\S+)\.nsg13_hv_[np]mos\[(\w+)\]\s*=\s*(\S+)} $line -> path column value]} {
            dict set found $path $column $value
        }
    }
    if {[dict size $found] == 0} {
        error "no transistor in the operating point"
    }
    return $found
}

proc oppoint::table {devices {prefix ""}} {
    set rows {}
    dict for {path values} $devices {
        if {![string match $prefix* [string map {xafe. ""} $path]]} {
            continue
        }
        foreach column {ids vgs vds vth vdss gm} {
            if {![dict exists $values $column] || ![string is double -strict [dict get $values $column]]} {
                error "no $column for $path"
            }
        }
        dict with values {
            lappend rows [list [string map {xafe. ""} $path] \
                [format %.3f [expr {1e6 * abs($ids)}]] [format %.3f $vgs] [format %.3f $vds] \
                [format %.3f $vth] [format %.3f $vdss] [format %.3f [expr {$vds - $vdss}]] \
                [format %.1f [expr {1e6 * $gm}]]]
        }
    }
    set header {device "id (uA)" "vgs (V)" "vds (V)" "vth (V)" "vdsat (V)" "vds - vdsat (V)" "gm (uS)"}
    return [grid [linsert [lsort -index 0 $rows] 0 $header]]
}

# a reStructuredText grid of rows of words
proc oppoint::grid {rows} {
    set widths {}
    foreach row $rows {
        set index 0
        foreach word $row {
            set width [string length $word]
            if {$index >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $index]} {
                lset widths $index $width
            }
            incr index
        }
    }
    set rule "+"
    set double "+"
    foreach width $widths {
        append rule [string repeat - [expr {$width + 2}]] +
        append double [string repeat = [expr {$width + 2}]] +
    }
    set lines [list $rule]
    set first 1
    foreach row $rows {
        set line "|"
        foreach word $row width $widths {
            append line " [format %-*s $width $word] |"
        }
        lappend lines $line [expr {$first ? $double : $rule}]
        set first 0
    }
    return [join $lines \n]
}

proc oppoint::section {title result {prefix ""}} {
    lassign $result devices levels
    puts ""
    puts $title
    puts [string repeat - [string length $title]]
    puts ""
    puts "Node levels: [join [lmap {node value} $levels {format "%s %.3f V" $node $value}] {, }]."
    puts ""
    puts [table $devices $prefix]
}

proc oppoint::main {arguments} {
    variable defaults
    set runner::program oppoint
    runner::parse [dict merge $defaults $arguments]
    puts "Operating point"
    puts "==============="
    puts ""
    puts ".. generated by scripts/oppoint.tcl (make oppoint) from the schematic netlists; do not edit"
    puts ""
    puts "Every transistor of the front end at the typical corner (tt, [runner::option vdd] V, [runner::option temp] C, typical passives, [runner::option leakage] A of detector leakage, trim code 8, peaking code 1), from an ngspice operating point of the schematic. Currents are magnitudes, and vgs, vds and vdsat are in the sense of each device's own polarity. Each feedback resistor unit is a stack of five equal segments, so only its first segment is listed. The last two tables give the feedback bias alone at trim codes 0 and 15, where its current sinks have the least margin to saturation."
    foreach gain {1 0} title {"High gain" "Low gain"} {
        section $title [run $gain]
    }
    foreach code {0 15} {
        section "Feedback bias at trim code $code" [run 1 $code] xfbbias
    }
}

if {[catch {oppoint::main $argv} message]} {
    puts stderr "oppoint: $message"
    exit 2
}
