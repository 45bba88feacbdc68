#!/usr/bin/env tclsh
# usage: merge_extraction.tcl EXTRACTED MERGED
#
# Magic writes every finger of a MOS and every strip of a resistor as a device of its own. The
# fingers of the wide devices (240 for the input device) leave the operating point unsolvable
# under KLU, and the 1,200 strips of the unit gate feeds cost half of every transient, so the
# fingers are merged into one device each, as the schematic has them, and each chain of strips
# into one resistor whose contact resistance counts every strip's two contacts. The capacitance
# of a node inside a chain is shared between the chain's ends by its place along the chain.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval merge {
    variable mos_models {sg13_hv_pmos sg13_hv_nmos sg13_lv_pmos sg13_lv_nmos}
    variable resistor_models {rhigh rppd rsil}
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

proc merge::fail {message} {
    return -code error -errorcode MERGE $message
}

# a spice number with an optional scale suffix
proc merge::value {text} {
    variable scale
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} $text -> number suffix]} {
        fail "not a number: $text"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# the contact resistance per unit width that the kit gives each resistor model
proc merge::contact {model} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set, so the kit's resistor models cannot be read"
    }
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models resistors_mod.lib]
    if {![file readable $path]} {
        fail "cannot read the kit's resistor models: $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    if {![regexp "\\.subckt $model \[^\\n\]*\\n(.*?)\\n\\.ends" $text -> body]
            || ![regexp {\+?\s*rzspec\s*=\s*(\S+)} $body -> spec]} {
        fail "no rzspec for $model in $path"
    }
    return [value $spec]
}

# the cell's lines, continuations joined, as {header body trailer}
proc merge::read_cell {path} {
    if {![file readable $path]} {
        fail "cannot read the extraction: $path"
    }
    set lines [spice::joined_lines $path]
    set start [lsearch -regexp $lines {^\.subckt\s}]
    set end [lsearch -regexp $lines {^\.ends}]
    if {$start < 0 || $end < $start} {
        fail "no subcircuit in $path"
    }
    return [list [lrange $lines 0 $start] [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] [lrange $lines $end end]]
}

# an instance line as a dict: name, nodes, model, params (in order)
proc merge::instance {line} {
    set words [regexp -all -inline {\S+} $line]
    set nodes {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key text]} {
            dict set params [string tolower $key] $text
        } elseif {[dict size $params] > 0} {
            fail "node after a parameter: $line"
        } else {
            lappend nodes $word
        }
    }
    if {[llength $nodes] < 2} {
        fail "instance with no model: $line"
    }
    return [dict create name [lindex $words 0] nodes [lrange $nodes 0 end-1] model [lindex $nodes end] params $params]
}

proc merge::format_instance {device} {
    set words [list [dict get $device name] {*}[dict get $device nodes] [dict get $device model]]
    dict for {key text} [dict get $device params] {
        lappend words $key=$text
    }
    return [join $words " "]
}

# fingers with the same model, size, gate and bulk between the same two nets are one device
proc merge::merge_mos {devices} {
    set groups [dict create]
    foreach device $devices {
        lassign [dict get $device nodes] drain gate source bulk
        set params [dict get $device params]
        set key [list [dict get $device model] $gate $bulk [value [dict get $params w]] [value [dict get $params l]] \
            [lsort [list $drain $source]]]
        dict lappend groups $key $device
    }
    set merged {}
    dict for {key fingers} $groups {
        set first [lindex $fingers 0]
        if {[llength $fingers] == 1} {
            lappend merged $first
            continue
        }
        lassign [dict get $first nodes] drain
        set sums {ad 0.0 as 0.0 pd 0.0 ps 0.0}
        foreach finger $fingers {
            set params [dict get $finger params]
            set swapped [expr {[lindex [dict get $finger nodes] 0] ne $drain}]
            foreach {ours theirs} {ad as as ad pd ps ps pd} {
                set from [expr {$swapped ? $theirs : $ours}]
                if {[dict exists $params $from]} {
                    dict set sums $ours [expr {[dict get $sums $ours] + [value [dict get $params $from]]}]
                }
            }
        }
        set params [dict get $first params]
        foreach key {ad as pd ps} {
            if {[dict exists $params $key]} {
                dict set params $key [format %.6g [dict get $sums $key]]
            }
        }
        dict set params w [format %.6g [expr {[value [dict get $params w]] * [llength $fingers]}]]
        set fingers_before [expr {[dict exists $params ng] ? int([value [dict get $params ng]]) : 1}]
        dict set params ng [expr {$fingers_before * [llength $fingers]}]
        dict set first params $params
        lappend merged $first
    }
    return $merged
}

# chains of straight strips joined only to each other become one resistor; returns
# {resistors places} where places maps each node inside a chain to {end share end share}
proc merge::merge_resistors {resistors touched} {
    set ends [dict create]
    set index 0
    foreach resistor $resistors {
        foreach node [lrange [dict get $resistor nodes] 0 1] {
            dict lappend ends $node $index
        }
        incr index
    }

    # a node inside a chain meets two strips of one kind and nothing else
    set inner [dict create]
    dict for {node list} $ends {
        if {[llength $list] != 2 || [dict exists $touched $node]} {
            continue
        }
        lassign $list a b
        set first [lindex $resistors $a]
        set second [lindex $resistors $b]
        if {$a != $b && [dict get $first model] eq [dict get $second model]
                && [lindex [dict get $first nodes] 2] eq [lindex [dict get $second nodes] 2]
                && [value [dict get $first params w]] == [value [dict get $second params w]]
                && [value [dict get $first params b]] == 0 && [value [dict get $second params b]] == 0} {
            dict set inner $node 1
        }
    }

    set used [dict create]
    set merged {}
    set places [dict create]
    set spec_cache [dict create]
    set count [llength $resistors]
    for {set start 0} {$start < $count} {incr start} {
        if {[dict exists $used $start]} {
            continue
        }
        # walk to one end of the chain, then along it to the other
        set current $start
        set node [lindex [dict get [lindex $resistors $start] nodes] 0]
        while {[dict exists $inner $node]} {
            set next [lindex [lsearch -all -inline -not [dict get $ends $node] $current] 0]
            if {$next eq "" || $next == $start} {
                break
            }
            set nodes [dict get [lindex $resistors $next] nodes]
            set node [expr {[lindex $nodes 0] eq $node ? [lindex $nodes 1] : [lindex $nodes 0]}]
            set current $next
        }
        set first_end $node
        set chain {}
        set inside {}
        set node $first_end
        while 1 {
            lappend chain $current
            dict set used $current 1
            set nodes [dict get [lindex $resistors $current] nodes]
            set node [expr {[lindex $nodes 0] eq $node ? [lindex $nodes 1] : [lindex $nodes 0]}]
            if {![dict exists $inner $node]} {
                break
            }
            set next [lindex [lsearch -all -inline -not [dict get $ends $node] $current] 0]
            if {$next eq "" || [dict exists $used $next]} {
                break
            }
            lappend inside $node
            set current $next
        }
        set last_end $node

        set first [lindex $resistors [lindex $chain 0]]
        if {[llength $chain] == 1} {
            lappend merged $first
            continue
        }
        set lengths {}
        foreach member $chain {
            lappend lengths [value [dict get [lindex $resistors $member] params l]]
        }
        set total [tcl::mathop::+ {*}$lengths]
        set model [dict get $first model]
        if {![dict exists $spec_cache $model]} {
            dict set spec_cache $model [contact $model]
        }
        set params [dict get $first params]
        dict set params l [format %.6g $total]
        dict set params rzspec [format %.6g [expr {[dict get $spec_cache $model] * [llength $chain]}]]
        lappend merged [dict create name [dict get $first name] \
            nodes [list $first_end $last_end [lindex [dict get $first nodes] 2]] model $model params $params]

        # each inner node sits at the end of the strips before it
        set along 0.0
        foreach node $inside length [lrange $lengths 0 end-1] {
            set along [expr {$along + $length}]
            set share [expr {$along / $total}]
            dict set places $node [list $first_end [expr {1.0 - $share}] $last_end $share]
        }
    }
    return [list $merged $places]
}

proc merge::run {source target} {
    variable mos_models
    variable resistor_models
    lassign [read_cell $source] header body trailer

    set mos {}
    set resistors {}
    set others {}
    set capacitors {}
    set rest {}
    set touched [dict create]
    foreach port [lrange [regexp -all -inline {\S+} [lindex $header end]] 2 end] {
        dict set touched $port 1
    }
    foreach line $body {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        switch -glob -- [string toupper [string index $line 0]] {
            C {
                set words [regexp -all -inline {\S+} $line]
                if {[llength $words] != 4} {
                    fail "capacitor line not understood: $line"
                }
                lappend capacitors [list [lindex $words 1] [lindex $words 2] [value [lindex $words 3]]]
            }
            X {
                set device [instance $line]
                set model [dict get $device model]
                if {$model in $mos_models} {
                    if {[llength [dict get $device nodes]] != 4} {
                        fail "mos with [llength [dict get $device nodes]] nodes: $line"
                    }
                    lappend mos $device
                } elseif {$model in $resistor_models} {
                    if {[llength [dict get $device nodes]] != 3 || ![dict exists $device params l]
                            || ![dict exists $device params w]} {
                        fail "resistor line not understood: $line"
                    }
                    if {![dict exists $device params b]} {
                        dict set device params b 0
                    }
                    lappend resistors $device
                    dict set touched [lindex [dict get $device nodes] 2] 1
                } else {
                    lappend others $device
                }
            }
            R {
                lappend rest $line
                foreach node [lrange [regexp -all -inline {\S+} $line] 1 2] {
                    dict set touched $node 1
                }
            }
            default {
                fail "element not understood: $line"
            }
        }
    }
    foreach device [concat $mos $others] {
        foreach node [dict get $device nodes] {
            dict set touched $node 1
        }
    }

    set mos [merge_mos $mos]
    lassign [merge_resistors $resistors $touched] resistors places

    # couplings onto the chain ends, summed per pair of nets
    set pairs [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        set from [expr {[dict exists $places $a] ? [dict get $places $a] : [list $a 1.0]}]
        set to [expr {[dict exists $places $b] ? [dict get $places $b] : [list $b 1.0]}]
        foreach {p pw} $from {
            foreach {q qw} $to {
                if {$p eq $q} {
                    continue
                }
                set key [lsort [list $p $q]]
                set share [expr {$farads * $pw * $qw}]
                dict set pairs $key [expr {[dict exists $pairs $key] ? [dict get $pairs $key] + $share : $share}]
            }
        }
    }

    set lines [lrange $header 0 end-1]
    lappend lines "* merged by scripts/merge_extraction.tcl: parallel fingers and series strips as one device each" \
        [lindex $header end]
    foreach device [concat $mos $resistors $others] {
        lappend lines [format_instance $device]
    }
    set index 0
    dict for {key farads} $pairs {
        lappend lines "Cm$index [lindex $key 0] [lindex $key 1] [format %.6g $farads]"
        incr index
    }
    lappend lines {*}$rest {*}$trailer

    # written aside first, so that a failed run leaves no half netlist
    set partial $target.partial
    set stream [open $partial w]
    puts $stream [join $lines \n]
    close $stream
    file rename -force $partial $target
    return [list [llength $mos] [llength $resistors] $index]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge_extraction.tcl EXTRACTED MERGED"
        exit 2
    }
    if {[catch {merge::run {*}$argv} counts]} {
        puts stderr "merge_extraction: $counts"
        exit 1
    }
    lassign $counts mos resistors capacitors
    puts "merged: $mos mos, $resistors resistors, $capacitors capacitors"
}
