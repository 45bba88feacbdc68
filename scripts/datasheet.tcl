#!/usr/bin/env tclsh
# usage: datasheet.tcl -run build/signoff ?-resolution build/trim_resolution? ?-doc doc?
package require Tcl 8.6
package require json
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # what the trim bench's waveforms hold
    variable pulses {
        peaking_0 {high gain, 100 fC}
        peaking_1 {low gain, 2 pC}
    }

    # what each configuration's figures are simulated on
    variable sources {
        afe {extracted "extracted core" schematic schematic}
        core {extracted extraction schematic schematic}
    }

    # rows whose figure sets the model against the transistors
    variable model_rows {model_agreement}
}

proc datasheet::fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc datasheet::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no $what at $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc datasheet::number_pattern {} {
    return {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

proc datasheet::is_number {text} {
    return [regexp "^[number_pattern]\$" $text]
}

# provenance of a run, written by make signoff beside the run's folder
proc datasheet::read_provenance {path} {
    if {![file exists $path]} {
        error "no provenance file $path: the make target of the run writes it once the run succeeds, and a run without one is not read"
    }
    set found {}
    foreach line [split [slurp $path "provenance file"] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (.+)$} $line -> key value]} {
            error "garbled line in $path: $line"
        }
        if {$key ni {commit clean date command note}} {
            error "unknown key $key in $path"
        }
        dict set found $key $value
    }
    foreach key {commit clean date command} {
        if {![dict exists $found $key]} {
            error "$path gives no $key"
        }
    }
    if {![regexp {^[0-9a-f]{40}$} [dict get $found commit]]} {
        error "$path gives no full commit hash: [dict get $found commit]"
    }
    if {[dict get $found clean] ni {yes no}} {
        error "$path says clean = [dict get $found clean], not yes or no"
    }
    return $found
}

# spec/values.csv: row,where,value,unit,netlist
proc datasheet::read_values {path} {
    set lines [split [string trimright [slurp $path "values file"] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with row,where,value,unit,netlist"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split [string trimright $line \r] ,]
        if {[llength $fields] != 5} {
            error "garbled line in $path: $line"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^\w+$} $row] || $where eq "" || ![is_number $value] || $netlist eq ""} {
            error "garbled line in $path: $line"
        }
        lappend rows [dict create row $row where $where value [expr {double($value)}] unit $unit netlist $netlist]
    }
    return $rows
}

# report.json of a run
proc datasheet::read_report {path} {
    set text [slurp $path "report"]
    if {[catch {json::json2dict $text} report]} {
        error "garbled report $path: $report"
    }
    foreach key {verdict not_run checks} {
        if {[catch {dict exists $report $key} found] || !$found} {
            error "garbled report $path: it gives no $key"
        }
    }
    return $report
}

# spec/table.md, its lines in order
proc datasheet::read_table {path} {
    set lines [split [string trim [slurp $path "table"]] \n]
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
        || ![regexp {^\|(---\|){8}$} [lindex $lines 1]]} {
        error "$path has no table of rows"
    }
    set found {}
    foreach line [lrange $lines 2 end] {
        # the tool escapes a bar inside a cell
        set cells [lmap cell [split [string map {\\| \x01} [string trim $line |]] |] {
            string map {\x01 |} [string trim $cell]
        }]
        if {![string match "|*|" $line] || [llength $cells] != 8 || [lindex $cells 7] eq ""} {
            error "garbled line in $path: $line"
        }
        lassign $cells about limit worst unit where least greatest status
        lappend found [dict create about $about limit $limit unit $unit status $status]
    }
    return $found
}

# the table's lines named by the report: a binding row by its item, a stretch row by its note
proc datasheet::spec_rows {report lines report_path table_path} {
    if {![dict exists $report checks spec items]} {
        error "$report_path has no items of the spec check"
    }
    set items {}
    foreach item [dict get $report checks spec items] {
        foreach key {name status text} {
            if {[catch {dict exists $item $key} found] || !$found} {
                error "an item of the spec check in $report_path has no $key"
            }
        }
        # an analog configuration adds an item for its corners after the rows, and ROW/schematic
        # stands beside the row's own item until the layout exists
        if {[dict get $item name] eq "corners" || [string match */* [dict get $item name]]} {
            continue
        }
        lappend items $item
    }
    set notes {}
    if {[dict exists $report checks spec notes]} {
        foreach note [dict get $report checks spec notes] {
            if {[regexp {^stretch row (\w+), ([^:]+): } $note -> name status]} {
                lappend notes [dict create name $name status $status]
            }
        }
    }

    set binding [lmap line $lines {expr {[string match "* (stretch)" [dict get $line status]] ? [continue] : $line}}]
    if {[llength $binding] != [llength $items]} {
        error "$table_path has [llength $binding] binding rows but $report_path has [llength $items] items of rows, so they cannot be matched"
    }
    set stretched [expr {[llength $lines] - [llength $binding]}]
    if {$stretched != [llength $notes]} {
        error "$table_path has $stretched stretch rows but $report_path has [llength $notes] notes of them, so they cannot be matched"
    }

    set rows {}
    set index 0
    foreach line $lines {
        set about [dict get $line about]
        if {[string match "* (stretch)" [dict get $line status]]} {
            set notes [lassign $notes note]
            if {"[dict get $note status] (stretch)" ne [dict get $line status]} {
                error "the line '$about' of $table_path and the note of [dict get $note name] in $report_path differ in status, so they cannot be matched"
            }
            lappend rows [dict merge $line [dict create name [dict get $note name] open 0]]
            continue
        }
        set item [lindex $items $index]
        incr index
        if {[regexp {\((at (?:least|most) [^)]*)\)} [dict get $item text] -> limit] && $limit ne [dict get $line limit]} {
            error "the line '$about' of $table_path and the item [dict get $item name] of $report_path differ in limit, so they cannot be matched"
        }
        lappend rows [dict merge $line [dict create name [dict get $item name] open [dict exists $item pending]]]
    }
    return $rows
}

proc datasheet::read_rows {report_path table_path} {
    return [spec_rows [read_report $report_path] [read_table $table_path] $report_path $table_path]
}

# the values of a run by row and corner as {least greatest}, and its corners in order
proc datasheet::by_corner {values} {
    set corners {}
    set found {}
    foreach entry $values {
        set corner [lindex [split [dict get $entry where] " "] 0]
        if {$corner ni $corners} {
            lappend corners $corner
        }
        set row [dict get $entry row]
        set value [dict get $entry value]
        if {[dict exists $found $row $corner]} {
            lassign [dict get $found $row $corner] least greatest
            set value [list [expr {min($least, $value)}] [expr {max($greatest, $value)}]]
        } else {
            set value [list $value $value]
        }
        dict set found $row $corner $value
    }
    return [list $corners $found]
}

# every value printed as 'name = number' in a simulator or command log, in order
proc datasheet::printed {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} {
            if {![is_number $value]} {
                error "$name = $value is no number"
            }
            lappend found [expr {double($value)}]
        }
    }
    return $found
}

proc datasheet::printed_once {text name path} {
    set found [printed $text $name]
    if {[llength $found] != 1} {
        error "$path prints $name [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# the log of one bench at one corner of a run
proc datasheet::bench_log {run bench corner} {
    set folder [file join $run afe spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "the run has no folder $folder"
    }
    set logs [lmap name {command.log run.log} {
        expr {[file exists [file join $folder $name]] ? [file join $folder $name] : [continue]}
    }]
    if {[llength $logs] != 1} {
        error "$folder holds [llength $logs] logs, not one"
    }
    set path [lindex $logs 0]
    return [list $path [slurp $path "bench log"]]
}

# a wrdata file of the trim bench as {time_us value_mv} pairs against the baseline before its pulses
proc datasheet::pulse_data {path} {
    set wave [measure::read_wrdata $path]
    set baseline [trim::baseline $wave $trim::train_start]
    return [lmap time [dict get $wave time] value [dict get $wave value] {
        list [expr {1e6 * $time}] [expr {1e3 * ($value - $baseline)}]
    }]
}

proc datasheet::number {value} {
    if {$value == 0} {
        return 0
    }
    return [format %.4g $value]
}

# where the run took the core from: its own extraction or its schematic
proc datasheet::netlist_source {folder} {
    if {[file exists [file join $folder netlists core.spice]]} {
        return extracted
    }
    if {[file exists [file join $folder netlists core.schematic.spice]]} {
        return schematic
    }
    error "$folder holds no netlist of the core"
}

# one configuration's run: provenance, report, and its rows with their figures at each corner
proc datasheet::load_run {run name} {
    variable sources
    set folder [file join $run $name]
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    set provenance [read_provenance [file join $run $name.run]]
    set report_path [file join $folder report.json]
    set report [read_report $report_path]
    set loaded [dict create name $name folder $folder provenance $provenance report $report \
        corners {} rows {} measured 0 source {}]

    # a run that left the spec group out has no table
    if {"spec" in [dict get $report not_run]} {
        return $loaded
    }
    set table_path [file join $folder spec table.md]
    set rows [spec_rows $report [read_table $table_path] $report_path $table_path]
    set values_path [file join $folder spec values.csv]
    lassign [by_corner [read_values $values_path]] corners found
    set names [lmap row $rows {dict get $row name}]
    foreach row [dict keys $found] {
        if {$row ni $names} {
            error "$values_path holds row $row, which $table_path does not have"
        }
    }
    set rows [lmap row $rows {
        set cells {}
        foreach corner $corners {
            set text ""
            if {[dict exists $found [dict get $row name] $corner]} {
                lassign [dict get $found [dict get $row name] $corner] least greatest
                set text [expr {$least == $greatest ? [number $least] : "[number $least] to [number $greatest]"}]
            }
            lappend cells $text
        }
        dict merge $row [dict create cells $cells measured [dict exists $found [dict get $row name]]]
    }]
    return [dict merge $loaded [dict create corners $corners rows $rows measured 1 \
        source [dict get $sources $name [netlist_source $folder]]]]
}

# rst helpers
proc datasheet::cell {text} {
    set text [string map {\\ \\\\ * \\* ` \\` | \\|} $text]
    if {[regexp {^[-+] } $text]} {
        set text "\\$text"
    }
    return $text
}

proc datasheet::list_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [list $header {*}$rows] {
        set first 1
        foreach text $row {
            lappend lines [expr {$first ? "   * - " : "     - "}][cell $text]
            set first 0
        }
    }
    return [join $lines \n]
}

proc datasheet::run_line {loaded} {
    set provenance [dict get $loaded provenance]
    set tree [expr {[dict get $provenance clean] eq "yes" ? "clean tree" : "tree with local changes"}]
    set line "From ``[dict get $provenance command]`` at commit [string range [dict get $provenance commit] 0 6]\
        ($tree), [lindex [split [dict get $provenance date] T] 0], verdict [dict get $loaded report verdict]."
    if {[dict exists $provenance note]} {
        append line " [string toupper [string index [dict get $provenance note] 0]][string range [dict get $provenance note] 1 end]."
    }
    return $line
}

# the run named in a plot's caption
proc datasheet::caption_run {loaded} {
    set provenance [dict get $loaded provenance]
    set text "``[dict get $provenance command]``, commit [string range [dict get $provenance commit] 0 6],\
        [lindex [split [dict get $provenance date] T] 0]"
    if {[dict exists $provenance note]} {
        append text ", with the note under the tables"
    }
    return $text
}

proc datasheet::part {name text} {
    return ".. part: $name\n\n$text\n\n.. end: $name\n"
}

proc datasheet::rows_table {loaded} {
    if {![dict get $loaded measured]} {
        return "The run left the spec group out, so it gives no row.\n\n[run_line $loaded]"
    }
    set rows {}
    foreach row [dict get $loaded rows] {
        set name [dict get $row name]
        if {[dict get $row open]} {
            append name " (open)"
        }
        set unit [expr {[dict get $row unit] ne "" ? " [dict get $row unit]" : ""}]
        set source [expr {[dict get $row measured] ? [dict get $loaded source] : ""}]
        if {$source ne "" && [dict get $row name] in $datasheet::model_rows} {
            set source "model against the $source"
        }
        lappend rows [list $name [dict get $row about] "[dict get $row limit]$unit" {*}[dict get $row cells] \
            [dict get $row status] $source]
    }
    return "[list_table [list row description limit {*}[dict get $loaded corners] status from] $rows]\n\n[run_line $loaded]"
}

# the trim bench's figures at each corner
proc datasheet::trim_figures {run corners} {
    set figures {}
    foreach corner $corners {
        lassign [bench_log $run trim $corner] path text
        set found [dict create folder [file dirname $path]]
        foreach name {peak_code pzc_code rate_change_pct amplitude_change_pct full_scale_change_low_pct full_scale_change_high_pct} {
            dict set found $name [printed_once $text $name $path]
        }
        set peak [dict get $found peak_code]
        set code [dict get $found pzc_code]
        if {$peak != int($peak) || $peak < 0 || $peak > 3 || $code != int($code) || $code < 0 || $code > 15} {
            error "$path gives the codes $peak and $code, outside the trim's range"
        }
        dict set found peak_code [expr {int($peak)}]
        dict set found pzc_code [expr {int($code)}]
        set times {}
        foreach peak_code {0 1 2 3} {
            lappend times [printed_once $text peaking_time_code${peak_code}_ns $path]
        }
        dict set found peaking_times $times
        set tails {}
        foreach {line trial value} [regexp -all -inline -line "^\\s*tail_code(\\d+)_uv\\s*=\\s*(\\S+)" $text] {
            if {![is_number $value]} {
                error "$path prints tail_code${trial}_uv = $value, which is no number"
            }
            lappend tails $trial [expr {double($value)}]
        }
        if {$tails eq {}} {
            error "$path prints no tail of the search"
        }
        dict set found tails $tails
        set changes [printed $text train_pulse_change_pct]
        if {[llength $changes] < 2} {
            error "$path prints no pulse changes of the 500 kHz train"
        }
        dict set found changes $changes
        dict set figures $corner $found
    }
    return $figures
}

# make trim-resolution's log: the tail at every code in the search's window
proc datasheet::resolution_curve {folder} {
    set provenance [read_provenance [file join $folder resolution.run]]
    set path [file join $folder resolution.log]
    set text [slurp $path "trim resolution log"]
    lassign $trim::window from to
    set label w[expr {round($from * 1e9)}]_[expr {round($to * 1e9)}]
    set curve {}
    for {set code 0} {$code < 16} {incr code} {
        lappend curve $code [printed_once $text ${label}_code${code}_uv $path]
    }
    return [dict create curve $curve provenance $provenance]
}

proc datasheet::write {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc datasheet::write_data {path pairs} {
    write $path "[join [lmap pair $pairs {join $pair " "}] \n]\n"
}

proc datasheet::gnuplot {dir name lines} {
    set script [file join $dir $name.gp]
    write $script [join [list "set terminal png size 640,400 notruecolor" "set output '$name.png'" "set grid" {*}$lines] \n]\n
    if {[catch {exec sh -c {cd "$1" && gnuplot "$2"} sh $dir $name.gp 2>@1} output]} {
        error "gnuplot failed on $name: $output"
    }
    set png [file join $dir $name.png]
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $name.png"
    }
    return $png
}

proc datasheet::curves {files titles {style "with lines"}} {
    set parts [lmap file $files title $titles {format {'%s' using 1:2 %s title '%s'} [file tail $file] $style $title}]
    return "plot [join $parts {, }]"
}

proc datasheet::figure {name caption} {
    return ".. figure:: datasheet/$name.png\n\n   $caption"
}

# a bound of one of the front end's rows, for the plots, from the limit in the run's table
proc datasheet::bound {afe name word} {
    foreach row [dict get $afe rows] {
        if {[dict get $row name] eq $name && [regexp "at $word ([number_pattern])" [dict get $row limit] -> value]} {
            return $value
        }
    }
    error "the front end's table gives row $name no limit of at $word"
}

# every plot, each written into dir; returns the rst of the figures
proc datasheet::plots {dir run afe trim resolution} {
    variable pulses
    set corners [dict get $afe corners]
    set named [caption_run $afe]
    set figures {}

    # pulse shapes in each gain
    foreach {wave label} $pulses {
        set files {}
        foreach corner $corners {
            set file [file join $dir ${wave}_$corner.dat]
            write_data $file [pulse_data [file join [dict get $trim $corner folder] $wave.txt]]
            lappend files $file
        }
        gnuplot $dir $wave [list "set xlabel 'time (us)'" "set ylabel 'out less baseline (mV)'" "set xrange \[0:3\]" \
            [curves $files $corners]]
        lappend figures [figure $wave "Pulse at out, $label, Cdet 20 pF, with the codes that the trim picks at each corner.\
            Trim bench on the extracted core, [join $corners {, }], $named."]
    }

    # peaking time against its code
    set files {}
    foreach corner $corners {
        set file [file join $dir peaking_$corner.dat]
        set pairs {}
        foreach code {0 1 2 3} time [dict get $trim $corner peaking_times] {
            lappend pairs [list $code $time]
        }
        write_data $file $pairs
        lappend files $file
    }
    gnuplot $dir peaking_codes [list "set xlabel 'peaking-time code'" "set ylabel 'peaking time (ns)'" "set xtics 1" \
        "set xrange \[-0.2:3.2\]" "set key top left" \
        "[curves $files $corners {with linespoints}], [bound $afe peaking_time least] with lines lc rgb 'gray50' title 'limits',\
        [bound $afe peaking_time most] with lines lc rgb 'gray50' notitle"]
    lappend figures [figure peaking_codes "Peaking time against the peaking-time code, low gain, 2 pC through the test input, Cdet 20 pF.\
        Trim bench on the extracted core, [join $corners {, }], $named."]

    # enc against cdet, at the corners where the noise bench ran
    set files {}
    set titles {}
    foreach corner $corners {
        if {![file isdirectory [file join $run afe spec noise $corner]]} {
            continue
        }
        lassign [bench_log $run noise $corner] path text
        set pairs {}
        foreach cdet {10 20 30} name {enc_10p_fc enc_fc enc_30p_fc} {
            lappend pairs [list $cdet [printed_once $text $name $path]]
        }
        set file [file join $dir enc_$corner.dat]
        write_data $file $pairs
        lappend files $file
        lappend titles $corner
    }
    if {$files eq {}} {
        error "the run has no noise bench at any corner"
    }
    write_data [file join $dir enc_limit.dat] [list [list 20 [bound $afe enc most]]]
    gnuplot $dir enc [list "set xlabel 'Cdet (pF)'" "set ylabel 'ENC (fC rms)'" "set xrange \[5:35\]" "set yrange \[0:0.35\]" \
        "set key top left" "[curves $files $titles {with linespoints}], 'enc_limit.dat' using 1:2 with points pt 6 ps 2 title 'limit'"]
    lappend figures [figure enc "Equivalent noise charge against detector capacitance, high gain, from .noise.\
        Noise bench on the extracted core, [join $titles {, }], $named."]

    # inl residuals, at the corners where the linearity bench ran
    set files {}
    set titles {}
    foreach corner $corners {
        if {![file isdirectory [file join $run afe spec linearity $corner]]} {
            continue
        }
        lassign [bench_log $run linearity $corner] path text
        set charges [printed $text {inl_charge_\d+_pc}]
        set residuals [printed $text {inl_residual_\d+_pct}]
        if {[llength $charges] < 2 || [llength $charges] != [llength $residuals]} {
            error "$path prints [llength $charges] charges and [llength $residuals] residuals of the INL"
        }
        set file [file join $dir inl_$corner.dat]
        write_data $file [lmap charge $charges residual $residuals {list $charge $residual}]
        lappend files $file
        lappend titles $corner
    }
    if {$files eq {}} {
        error "the run has no linearity bench at any corner"
    }
    set limit [bound $afe inl most]
    gnuplot $dir inl [list "set xlabel 'charge (pC)'" "set ylabel 'residual (% of full scale)'" "set xrange \[0:4.2\]" \
        "set yrange \[[expr {-1.2 * $limit}]:[expr {1.2 * $limit}]\]" \
        "[curves $files $titles {with linespoints}], $limit with lines lc rgb 'gray50' title 'limits', -$limit with lines lc rgb 'gray50' notitle"]
    lappend figures [figure inl "Residual of the pulse height from its least-squares line, low gain, Cdet 20 pF.\
        Linearity bench on the extracted core, [join $titles {, }], $named."]

    # the 500 kHz train, its waveform at the first corner alone because the corners' pulses overlap
    set first [lindex $corners 0]
    set file [file join $dir train_$first.dat]
    write_data $file [pulse_data [file join [dict get $trim $first folder] train_0.txt]]
    gnuplot $dir train [list "set xlabel 'time (us)'" "set ylabel 'out less baseline (mV)'" "set key off" [curves $file $first]]
    lappend figures [figure train "Train of 30 pulses of 2 pC at 500 kHz, low gain, Cdet 20 pF, after trim.\
        Trim bench on the extracted core, $first, $named."]
    set changes {}
    foreach corner $corners {
        set file [file join $dir train_change_$corner.dat]
        set index 0
        write_data $file [lmap change [dict get $trim $corner changes] {list [incr index] $change}]
        lappend changes $file
    }
    gnuplot $dir train_change [list "set xlabel 'pulse'" "set ylabel 'change against the first pulse (%)'" "set key bottom right" \
        [curves $changes $corners {with linespoints}]]
    lappend figures [figure train_change "Height of each pulse of the 500 kHz train against the first, which is the single-pulse reference.\
        Trim bench on the extracted core, [join $corners {, }], $named."]

    # tail against pzc code
    set files {}
    foreach corner $corners {
        set file [file join $dir tail_$corner.dat]
        set pairs [lsort -integer -index 0 [lmap {code tail} [dict get $trim $corner tails] {list $code $tail}]]
        write_data $file $pairs
        lappend files $file
    }
    set plot [curves $files $corners {with linespoints}]
    lassign $trim::window from to
    set caption "Tail of the search train in the window [format %g [expr {1e6 * $from}]] to [format %g [expr {1e6 * $to}]] us\
        after each step against the PZC code, at the codes that the search tried.\
        Trim bench on the extracted core, [join $corners {, }], $named."
    if {$resolution ne {}} {
        set file [file join $dir tail_resolution.dat]
        write_data $file [lmap {code tail} [dict get $resolution curve] {list $code $tail}]
        append plot ", 'tail_resolution.dat' using 1:2 with lines lc rgb 'black' title 'every code'"
        set provenance [dict get $resolution provenance]
        append caption " The curve over every code is from ``[dict get $provenance command]``,\
            commit [string range [dict get $provenance commit] 0 6], [lindex [split [dict get $provenance date] T] 0]."
    }
    gnuplot $dir tail [list "set xlabel 'PZC code'" "set ylabel 'tail (uV)'" "set xrange \[-0.5:15.5\]" "set xtics 2" \
        "set key bottom left" "$plot, 0 with lines lc rgb 'gray50' notitle"]
    lappend figures [figure tail $caption]

    return [join $figures \n\n]
}

proc datasheet::trim_table {afe trim} {
    set rows {}
    foreach corner [dict get $afe corners] {
        set found [dict get $trim $corner]
        set tried [lmap {code tail} [dict get $found tails] {set code}]
        lappend rows [list $corner [dict get $found peak_code] [dict get $found pzc_code] [join $tried {, }]]
    }
    return "[list_table {corner {peaking-time code} {PZC code} {PZC codes tried, in order}} $rows]\n\n[run_line $afe]"
}

# the model bench's parameters and peaks at each corner
proc datasheet::model_table {afe} {
    set names {
        cf_high_ff {Cf, high gain (fF)} cf_low_pf {Cf, low gain (pF)}
        tau_f_high_ns {Rf Cf, high gain (ns)} tau_f_low_ns {Rf Cf, low gain (ns)}
        tau_rise_high_ns {rise, high gain (ns)} tau_rise_low_ns {rise, low gain (ns)}
        tau_z_ns {Rp Cp (ns)} pzc_error_high_pct {PZC error, high gain (%)} pzc_error_low_pct {PZC error, low gain (%)}
        tau_cr_ns {CR (ns)} tau_rc_ns {RC (ns)} pzc_gain {pzc divider} shaper_gain {shaper gain}
        tau_stray_zero_ns {stray zero of the pzc (ns)} tau_stray_pole_ns {stray pole of the pzc (ns)}
        tau_amplifier_ns {shaper amplifier pole (ns)} tau_feedthrough_ns {shaper feedthrough zero (ns)}
        baseline_v {baseline (V)}
        fit_error_preamp_high_pct {fit error, preamp high gain (%)} fit_error_preamp_low_pct {fit error, preamp low gain (%)}
        fit_error_pzc_pct {fit error, pzc (%)} fit_error_shaper_pct {fit error, shaper (%)}
        peak_error_high_50_pct {peak error, 100 fC (%)} peak_error_high_80_pct {peak error, 160 fC (%)}
        peak_error_low_50_pct {peak error, 2 pC (%)} peak_error_low_80_pct {peak error, 3.2 pC (%)}
    }
    set corners [dict get $afe corners]
    set columns {}
    foreach corner $corners {
        lassign [bench_log [file dirname [dict get $afe folder]] model $corner] path text
        dict set columns $corner [dict create path $path text $text]
    }
    set rows {}
    foreach {name label} $names {
        set row [list $label]
        foreach corner $corners {
            lappend row [number [printed_once [dict get $columns $corner text] $name [dict get $columns $corner path]]]
        }
        lappend rows $row
    }
    return "[list_table [concat parameter $corners] $rows]\n\n[run_line $afe]"
}

proc datasheet::rate_table {afe trim} {
    set rows {}
    foreach corner [dict get $afe corners] {
        set found [dict get $trim $corner]
        lappend rows [list $corner [number [dict get $found amplitude_change_pct]] [number [dict get $found rate_change_pct]] \
            [number [dict get $found full_scale_change_low_pct]] [number [dict get $found full_scale_change_high_pct]]]
    }
    set header {corner {500 kHz, 2 pC, against a single pulse (%)} {1 MHz, 2 pC, against 0.2 pC (%)}
        {500 kHz, 4 pC, against 0.4 pC (%)} {500 kHz, 200 fC, against 20 fC (%)}}
    return "[list_table $header $rows]\n\n[run_line $afe]"
}

proc datasheet::power_table {afe} {
    set rows {}
    foreach corner [dict get $afe corners] {
        set folder [file join [dict get $afe folder] spec power $corner]
        if {![file isdirectory $folder]} {
            continue
        }
        lassign [bench_log [file dirname [dict get $afe folder]] power $corner] path text
        set current [expr {-1e3 * [printed_once $text supply_current $path]}]
        set power [printed_once $text power_mw $path]
        lappend rows [list $corner [number $current] [number $power]]
    }
    if {$rows eq {}} {
        error "the run has no power bench at any corner"
    }
    return "[list_table {corner {supply current (mA)} {power (mW)}} $rows]\n\n[run_line $afe]"
}

proc datasheet::area_text {core} {
    set report [dict get $core report]
    if {"lvs" in [dict get $report not_run]} {
        return "The run left LVS out, so it gives no area of the drawn core.\n\n[run_line $core]"
    }
    if {![dict exists $report figures core.area_um2]} {
        error "the core's run ran LVS but gives no core.area_um2"
    }
    set area [dict get $report figures core.area_um2]
    return "[list_table {cell {area (um2)} {area (mm2)}} [list [list core [number $area] [number [expr {$area / 1e6}]]]]]\n\n[run_line $core]"
}

proc datasheet::generate {run resolution doc} {
    variable root
    if {![file isdirectory $run]} {
        error "no run folder $run"
    }
    set afe [load_run $run afe]
    if {[dict get $afe corners] eq {}} {
        error "the front end's run gives no value at any corner, so there is nothing to plot"
    }
    set core [load_run $run core]
    set trim [trim_figures $run [dict get $afe corners]]
    set curve {}
    if {$resolution ne {}} {
        set curve [resolution_curve $resolution]
    }

    # everything goes into a fresh folder first, so that a failed run leaves doc/ as it was
    set scratch [file join $root build datasheet.new]
    file delete -force $scratch
    file mkdir [file join $scratch datasheet]
    set data [file join $scratch data]
    file mkdir $data

    set figures [plots $data $run $afe $trim $curve]
    foreach png [glob -directory $data *.png] {
        file rename $png [file join $scratch datasheet]
    }

    set afe_provenance [dict get $afe provenance]
    set core_provenance [dict get $core provenance]
    set heading ".. scripts/datasheet.tcl writes this file from the sign-off runs\
        (afe at commit [string range [dict get $afe_provenance commit] 0 6], [dict get $afe_provenance date],\
        core at commit [string range [dict get $core_provenance commit] 0 6], [dict get $core_provenance date])."
    set text [join [list $heading \
        [part "trim codes" [trim_table $afe $trim]] \
        [part "front end" [rows_table $afe]] \
        [part "drawn core" [rows_table $core]] \
        [part "model" [model_table $afe]] \
        [part "rate" [rate_table $afe $trim]] \
        [part "power" [power_table $afe]] \
        [part "area" [area_text $core]] \
        [part "plots" $figures]] \n\n]
    write [file join $scratch datasheet_tables.rst] $text

    # into doc/, the old plots kept aside until the new ones are in place
    set target [file join $doc datasheet]
    set old [file join $root build datasheet.old]
    file delete -force $old
    if {[file exists $target]} {
        file rename $target $old
    }
    file rename [file join $scratch datasheet] $target
    file rename -force [file join $scratch datasheet_tables.rst] [file join $doc datasheet_tables.rst]
    file delete -force $old $scratch
    puts "datasheet: [llength [glob -directory $target *.png]] plots and [file join $doc datasheet_tables.rst] from $run"
}

proc datasheet::main {arguments} {
    variable root
    set options [dict create -run "" -resolution "" -doc [file join $root doc]]
    if {[llength $arguments] % 2} {
        fail "usage: datasheet.tcl -run FOLDER ?-resolution FOLDER? ?-doc FOLDER?"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            fail "unknown option $key; usage: datasheet.tcl -run FOLDER ?-resolution FOLDER? ?-doc FOLDER?"
        }
        dict set options $key $value
    }
    if {[dict get $options -run] eq ""} {
        fail "no run folder given (-run)"
    }
    if {[catch {generate [dict get $options -run] [dict get $options -resolution] [dict get $options -doc]} message]} {
        fail $message
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    datasheet::main $argv
}
