#!/usr/bin/env tclsh
# usage: trim.tcl trim|bench|mismatch|resolution|ratescan ?-option value ...?
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] runner.tcl]

namespace eval trim {
    namespace path ::runner
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # detector and test input of benches/fixture.spice, at rest
    variable quiet {
        q 0 t0 0.3e-6 period 10e-6 count 1 cdet 20e-12 gain 0 pzc_code 8 peak_code 1
        test_step 0 test_t0 0.5e-6 test_hold 4e-6 test_fall 6e-6 test_period 14e-6 test_count 1
    }

    # trim train through the test input: 2 V on 1 pF is half scale in low gain, and the
    # step is taken back slowly after the sign window so that its return injects no pulse
    # three steps 14 us apart: every step after the first reads the same tail within 0.05 uV,
    # and the first is 0.6 to 0.9 uV off, a tenth of a code at most once averaged
    variable train {test_step 2.0 test_t0 0.5e-6 test_hold 4e-6 test_fall 6e-6 test_period 14e-6 test_count 3}

    # one code moves the tail here by 12 uV at typical and 6 uV at fast, against at most 0.5 uV
    # from a tenth of reltol or a quarter of the time step, so the sign-off tolerances and a
    # 20 ns step stand; earlier windows give more per code, but there the ideal tail taken out
    # is worth one code or more and the crossing moves with the window
    variable window {2.5e-6 3.5e-6}

    # edges of the detector pulse and the test step in benches/fixture.spice
    variable detector_edge 2e-9
    variable detector_top 8e-9
    variable step_edge 2e-9

    # trains from the detector start here, after the baseline is taken
    variable train_start 0.3e-6

    # pre's mean shift under a train settles with RfCf = 0.5 us, so 20 pulses at 1 MHz give it
    # 40 time constants, and the local gates (0.4 us) as many; a slower drift of the gate lines
    # would show in the change of every pulse of the 500 kHz train
    variable rate_count 20
    variable rate_period 1e-6

    # resolution test: five steps of the search train, so the spread of their tails shows the
    # simulator's scatter, in windows that end before the step is taken back at 4 us
    variable resolution_count 5
    variable candidates {
        {1.0e-6 2.0e-6} {1.5e-6 2.5e-6} {2.0e-6 3.0e-6} {2.5e-6 3.5e-6} {3.0e-6 3.9e-6} {1.5e-6 3.5e-6} {2.0e-6 3.9e-6}
    }

    # rate scan: half and full scale in each gain, 50 kHz to 3.2 MHz in six halvings of the
    # log range, which leaves a bracket of 7%
    variable scan_cases {low_2pc 0 2e-12 low_4pc 0 4e-12 high_100fc 1 100e-15 high_200fc 1 200e-15}
    variable scan_range {50e3 3.2e6}
    variable scan_steps 6

    # gate lines whose excursion under a train is printed, with the core's own nodes added by
    # core_nodes: the high-gain rf unit and one rp unit have their own gate behind a series resistor
    variable gates {vgf xafe.vgf vgp xafe.vgp}

    variable full_scale {1 200e-15 0 4e-12}
}

# the core's inner nodes in the netlist's own names: hierarchical on the schematic, flat on the
# extraction, where the rp units are alike and one is found by its gate resistor from vgp
proc trim::core_nodes {netlist} {
    set stream [open $netlist r]
    set text [read $stream]
    close $stream
    if {[regexp {\mxpreamp_xamp_drive\M} $text]} {
        if {![regexp -line {^X\S*\s+(?:vgp\s+(\S+)|(\S+)\s+vgp)\s+\S+\s+rhigh\M} $text -> first second]} {
            fail "no rp unit gate resistor on vgp in $netlist"
        }
        return [dict create drive xafe.xcore.xpreamp_xamp_drive \
            rf_gate xafe.xcore.xpreamp_xfeedback_xslice1_xrf_gate_local rp_gate xafe.xcore.$first$second]
    }
    if {[regexp {\.subckt\s+preamp_amp\M} $text] || [regexp {\.include\s+\S*preamp\.spice} $text]} {
        return [dict create drive xafe.xcore.xpreamp.xamp.drive \
            rf_gate xafe.xcore.xpreamp.xfeedback.xslice1.xrf.gate_local rp_gate xafe.xcore.xpzc.xrp1.gate_local]
    }
    fail "neither the core's schematic nor its extraction in $netlist"
}

# title, corner, circuit, the fixture's parameters at rest and the start of the control block; the
# circuit is the front end from the netlist on its fixture unless other lines are given
proc trim::preamble {title {circuit {}} {params {}}} {
    variable root
    variable quiet
    if {$circuit eq {}} {
        set circuit [list ".include \"[file normalize [option netlist]]\"" ".include \"[file join $root benches fixture.spice]\""]
    }
    set lines [list "* $title" [header] {*}$circuit]
    set values {}
    dict for {key value} [dict merge $quiet $params] {
        lappend values "$key=$value"
    }
    lappend lines ".param [join $values]"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=8"
    return $lines
}

# one deck that runs each case in turn and writes out's waveform to name_N.txt
proc trim::deck {name cases stop step {measures {}} {before {}} {circuit {}}} {
    variable quiet
    set lines [preamble "trim run $name" $circuit]
    set defaults $quiet
    set index 0
    foreach case $cases {
        foreach {key value} [dict merge $defaults $case] {
            lappend lines "alterparam $key = $value"
        }
        # reset reads the deck's options again, so changed tolerances follow it
        lappend lines "reset" {*}$before "tran $step $stop" {*}$measures
        lappend lines "wrdata [file join [option dir] ${name}_$index.txt] v(out)"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# runs {name cases stop step ?measures? ?before? ?circuit?} as decks of the shared runner
proc trim::job {name cases stop step {measures {}} {before {}} {circuit {}}} {
    return [list $name [deck $name $cases $stop $step $measures $before $circuit] [llength $cases]]
}

proc trim::simulate {name cases stop step {circuit {}}} {
    return [runner::finish [runner::start {*}[job $name $cases $stop $step {} {} $circuit]]]
}

# returns name -> {waves run}
proc trim::batch {runs} {
    return [runner::batch [lmap run $runs {job {*}$run}]]
}

# where the peaking time is counted from
proc trim::detector_midpoint {t0} {
    variable detector_edge
    variable detector_top
    return [expr {$t0 + $detector_edge + $detector_top / 2.0}]
}

proc trim::step_midpoint {t0} {
    variable step_edge
    return [expr {$t0 + $step_edge / 2.0}]
}

proc trim::baseline {wave start} {
    return [measure::mean $wave 0.1e-6 [expr {$start - 20e-9}]]
}

# peak time of the pulse that starts at start, from reference, in ns
proc trim::peaking_ns {wave start reference end} {
    set found [measure::pulse $wave [baseline $wave $start] $start $end]
    return [expr {1e9 * ([dict get $found peak_time] - $reference)}]
}

# peaking-time code: low gain, half scale through the test input, Cdet 20 pF
proc trim::pick_peak {} {
    set cases {}
    foreach code {0 1 2 3} {
        lappend cases [dict create peak_code $code gain 0 test_step 2.0 test_t0 0.5e-6 test_count 1]
    }
    set times {}
    foreach wave [simulate peak $cases 3e-6 5e-9] {
        lappend times [peaking_ns $wave 0.5e-6 [step_midpoint 0.5e-6] 3e-6]
    }
    return [list [lindex [measure::nearest $times 200] 0] $times]
}

# tail of each step of the search train against the baseline before the train, less the tail
# that an ideal cr-rc pulse of the step's own amplitude and peaking time has in the window;
# negative is undershoot
proc trim::train_tail {wave {train {}} {window {}}} {
    if {$train eq {}} {
        set train $trim::train
    }
    if {$window eq {}} {
        set window $trim::window
    }
    lassign $window from to
    set start [dict get $train test_t0]
    set period [dict get $train test_period]
    set baseline [baseline $wave $start]
    set raw {}
    set own {}
    for {set index 0} {$index < [dict get $train test_count]} {incr index} {
        set time [expr {$start + $index * $period}]
        set origin [step_midpoint $time]
        lassign [measure::peak $wave $time [expr {$time + $from}]] peak_time peak_value
        lappend raw [measure::tail_sign $wave $baseline [list $time] $from $to]
        lappend own [measure::crrc_tail [expr {$peak_value - $baseline}] [expr {$peak_time - $origin}] \
            [expr {$time + $from - $origin}] [expr {$time + $to - $origin}]]
    }
    set tails [lmap r $raw o $own {expr {$r - $o}}]
    set mean [expr {[tcl::mathop::+ {*}$tails] / [llength $tails]}]
    return [dict create tail $mean raw [expr {[tcl::mathop::+ {*}$raw] / [llength $raw]}] \
        own [expr {[tcl::mathop::+ {*}$own] / [llength $own]}] \
        spread [expr {[tcl::mathfunc::max {*}$tails] - [tcl::mathfunc::min {*}$tails]}] tails $tails]
}

proc trim::tail {peak code} {
    variable train
    set case [dict merge $train [dict create gain 0 peak_code $peak pzc_code $code]]
    set stop [expr {[dict get $train test_t0] + [dict get $train test_count] * [dict get $train test_period]}]
    return [train_tail [lindex [simulate search_$code [list $case] $stop 20e-9] 0]]
}

# four-step binary search from code 8; a higher code raises Rp, so undershoot means too high
proc trim::search {peak} {
    set code 0
    set signs {}
    foreach bit {8 4 2 1} {
        set trial [expr {$code | $bit}]
        set found [tail $peak $trial]
        lappend signs $trial $found
        if {[dict get $found tail] >= 0} {
            set code $trial
        }
    }
    return [list $code $signs]
}

# single pulses from the detector at the picked codes
proc trim::pulse_cases {peak code} {
    variable full_scale
    set cases {}
    foreach {gain scale} $full_scale {
        foreach fraction {0.1 0.8} {
            foreach cdet {10e-12 30e-12} {
                lappend cases [dict create gain $gain peak_code $peak pzc_code $code cdet $cdet q [expr {$fraction * $scale}]]
            }
        }
    }
    return $cases
}

# undershoot and signed tail of one single pulse from the detector, tail in uV
proc trim::case_figures {wave} {
    variable window
    variable train_start
    set baseline [baseline $wave $train_start]
    set found [measure::pulse $wave $baseline $train_start 6.3e-6]
    set tail [measure::tail_sign $wave $baseline [list $train_start] {*}$window]
    return [dict create undershoot_pct [dict get $found undershoot_pct] tail_uv [expr {1e6 * $tail}]]
}

proc trim::undershoots {waves} {
    return [lmap wave $waves {dict get [case_figures $wave] undershoot_pct}]
}

# a train from the detector at the picked codes
proc trim::train_case {gain q period count peak code} {
    variable train_start
    return [dict create gain $gain q $q t0 $train_start period $period count $count peak_code $peak pzc_code $code]
}

proc trim::train_stop {case} {
    return [expr {[dict get $case t0] + [dict get $case count] * [dict get $case period] + 0.2e-6}]
}

# amplitude of each pulse of a train, from its start to the next, against the baseline before it
proc trim::train_pulses {wave case} {
    set start [dict get $case t0]
    set period [dict get $case period]
    set baseline [baseline $wave $start]
    set amplitudes {}
    for {set index 0} {$index < [dict get $case count]} {incr index} {
        set time [expr {$start + $index * $period}]
        lappend amplitudes [expr {[lindex [measure::peak $wave $time [expr {$time + $period}]] 1] - $baseline}]
    }
    return $amplitudes
}

# last pulse of a train against ten times the last of the same train at one tenth
proc trim::scaled_change_pct {full tenth} {
    return [measure::change_pct [expr {10.0 * [lindex $tenth end]}] [lindex $full end]]
}

# highest and lowest level of each gate line over a train
proc trim::gate_measures {case} {
    variable gates
    set from [dict get $case t0]
    set to [train_stop $case]
    set lines {}
    dict for {name node} $gates {
        lappend lines "meas tran ${name}_high max v($node) from=$from to=$to"
        lappend lines "meas tran ${name}_low min v($node) from=$from to=$to"
    }
    return $lines
}

proc trim::gate_swings {run suffix} {
    variable gates
    set names {}
    dict for {name node} $gates {
        lappend names ${name}_high ${name}_low
    }
    set found [logged $run $names]
    dict for {name node} $gates {
        report ${name}_swing_${suffix}_mv [expr {1e3 * ([dict get $found ${name}_high] - [dict get $found ${name}_low])}]
    }
}

proc trim::bench {} {
    variable train_start
    variable rate_count
    variable rate_period
    variable gates

    set core [core_nodes [option netlist]]
    set gates [dict merge $gates [dict filter $core key *_gate]]

    lassign [pick_peak] peak raw
    foreach code {0 1 2 3} time $raw {
        report peaking_time_code${code}_ns $time
    }
    report peak_code $peak
    lassign [search $peak] code signs
    foreach {trial found} $signs {
        report tail_code${trial}_uv [expr {1e6 * [dict get $found tail]}]
        report raw_tail_code${trial}_uv [expr {1e6 * [dict get $found raw]}]
    }
    report pzc_code $code

    # trains: the row's at 500 kHz, the rate pair at 1 MHz, full scale at 500 kHz in each gain
    set trains [dict create \
        train [train_case 0 2e-12 2e-6 30 $peak $code] \
        train_high [train_case 1 100e-15 2e-6 20 $peak $code] \
        rate_full [train_case 0 2e-12 $rate_period $rate_count $peak $code] \
        rate_tenth [train_case 0 0.2e-12 $rate_period $rate_count $peak $code] \
        full_low [train_case 0 4e-12 2e-6 20 $peak $code] \
        full_low_tenth [train_case 0 0.4e-12 2e-6 20 $peak $code] \
        full_high [train_case 1 200e-15 2e-6 20 $peak $code] \
        full_high_tenth [train_case 1 20e-15 2e-6 20 $peak $code]]
    set levels [list \
        "meas tran lowest_pre min v(xafe.pre) from=$train_start to=[train_stop [dict get $trains train]]" \
        "meas tran lowest_drive min v([dict get $core drive]) from=$train_start to=[train_stop [dict get $trains train]]"]

    # longest first, so the short runs fill in beside them
    set runs {}
    foreach name {train full_low full_low_tenth full_high full_high_tenth train_high} {
        set case [dict get $trains $name]
        set measures [expr {$name eq "train" ? [concat $levels [gate_measures $case]] : $name eq "train_high" ? [gate_measures $case] : {}}]
        lappend runs [list $name [list $case] [train_stop $case] 20e-9 $measures]
    }
    lappend runs [list trimmed [pulse_cases $peak $code] 6.3e-6 10e-9]
    lappend runs [list untrimmed [pulse_cases $peak 8] 6.3e-6 10e-9]
    foreach name {rate_full rate_tenth} {
        set case [dict get $trains $name]
        lappend runs [list $name [list $case] [train_stop $case] 20e-9]
    }
    lappend runs [list peaking [list \
        [dict create gain 1 peak_code $peak pzc_code $code q 100e-15] \
        [dict create gain 0 peak_code $peak pzc_code $code q 2e-12]] 3e-6 5e-9]
    set results [batch $runs]

    foreach wave [lindex [dict get $results peaking] 0] {
        report peaking_time_ns [peaking_ns $wave $train_start [detector_midpoint $train_start] 3e-6]
    }
    foreach {name label} {trimmed undershoot untrimmed undershoot_untrimmed} {
        set figures [lmap wave [lindex [dict get $results $name] 0] {case_figures $wave}]
        foreach found $figures {
            report ${label}_pct [dict get $found undershoot_pct]
        }
        foreach found $figures {
            report ${label}_tail_uv [dict get $found tail_uv]
        }
    }

    # the 500 kHz train of 2 pC: its first pulse has nothing before it and is the single-pulse reference
    set amplitudes {}
    foreach name [dict keys $trains] {
        dict set amplitudes $name [train_pulses [lindex [dict get $results $name] 0 0] [dict get $trains $name]]
    }
    set run [lindex [dict get $results train] 1]
    set found [logged $run {lowest_pre lowest_drive}]
    report train_lowest_pre_v [dict get $found lowest_pre]
    report train_lowest_drive_v [dict get $found lowest_drive]
    set single [lindex [dict get $amplitudes train] 0]
    foreach amplitude [dict get $amplitudes train] {
        report train_pulse_change_pct [measure::relative_pct $single $amplitude]
    }
    report first_pulse_mv [expr {1e3 * $single}]
    report last_pulse_mv [expr {1e3 * [lindex [dict get $amplitudes train] end]}]
    report amplitude_change_pct [measure::change_pct $single [lindex [dict get $amplitudes train] end]]

    # gate lines under half-scale trains in each gain
    gate_swings $run low
    gate_swings [lindex [dict get $results train_high] 1] high

    # rate: 2 pC at 1 MHz against the same train at 0.2 pC scaled by ten
    foreach name {rate_full rate_tenth} {
        report ${name}_first_mv [expr {1e3 * [lindex [dict get $amplitudes $name] 0]}]
        report ${name}_last_mv [expr {1e3 * [lindex [dict get $amplitudes $name] end]}]
    }
    report rate_change_pct [scaled_change_pct [dict get $amplitudes rate_full] [dict get $amplitudes rate_tenth]]

    # full scale at 500 kHz, reported only
    foreach gain {low high} {
        foreach name [list full_$gain full_${gain}_tenth] {
            report ${name}_first_mv [expr {1e3 * [lindex [dict get $amplitudes $name] 0]}]
            report ${name}_last_mv [expr {1e3 * [lindex [dict get $amplitudes $name] end]}]
        }
        report full_scale_change_${gain}_pct [scaled_change_pct [dict get $amplitudes full_$gain] [dict get $amplitudes full_${gain}_tenth]]
    }
}

# charge gain of one single pulse from the detector, peak above the baseline over the charge, in mV/fC
proc trim::charge_gain {wave q} {
    variable train_start
    if {![string is double -strict $q] || $q <= 0} {
        error "charge $q is not positive"
    }
    set found [measure::pulse $wave [baseline $wave $train_start] $train_start 3e-6]
    return [expr {1e-12 * [dict get $found amplitude] / $q}]
}

proc trim::mismatch {} {
    lassign [pick_peak] peak
    lassign [search $peak] code
    report peak_code $peak
    report pzc_code $code

    # 80% of full scale in each gain, then half scale for the gains, Cdet 20 pF
    set cases {}
    foreach {gain q} {1 160e-15 0 3.2e-12 1 100e-15 0 2e-12} {
        lappend cases [dict create gain $gain peak_code $peak pzc_code $code q $q cdet 20e-12]
    }
    lassign [simulate mismatch $cases 6.3e-6 10e-9] high low high_half low_half
    report undershoot_pct [lindex [undershoots [list $high]] 0]
    report undershoot_low_pct [lindex [undershoots [list $low]] 0]

    set high_gain [charge_gain $high_half 100e-15]
    set low_gain [charge_gain $low_half 2e-12]
    report gain_high_mv_fc $high_gain
    report gain_low_mv_fc $low_gain
    report gain_ratio [expr {$high_gain / $low_gain}]
}

proc trim::trim {} {
    lassign [pick_peak] peak raw
    lassign [search $peak] code signs
    report peak_code $peak
    report pzc_code $code
}

# tail per code in candidate windows against the simulator's own scatter, outside CI
proc trim::resolution {} {
    variable train
    variable candidates
    variable resolution_count
    lassign [pick_peak] peak
    report peak_code $peak
    set long [dict replace $train test_count $resolution_count]
    set stop [expr {[dict get $long test_t0] + $resolution_count * [dict get $long test_period]}]
    set runs {}
    for {set code 0} {$code < 16} {incr code} {
        lappend runs [list code_$code [list [dict merge $long [dict create gain 0 peak_code $peak pzc_code $code]]] $stop 20e-9]
    }
    # code 8 again with a tenth of the relative tolerance, and with a quarter of the time step
    set middle [dict merge $long [dict create gain 0 peak_code $peak pzc_code 8]]
    lappend runs [list tight [list $middle] $stop 20e-9 {} {"option reltol=1e-5"}]
    lappend runs [list fine [list $middle] $stop 5e-9]
    set results [batch $runs]

    foreach window $candidates {
        lassign $window from to
        set label w[expr {round($from * 1e9)}]_[expr {round($to * 1e9)}]
        set tails {}
        for {set code 0} {$code < 16} {incr code} {
            set found [train_tail [lindex [dict get $results code_$code] 0 0] $long $window]
            lappend tails [dict get $found tail]
            report ${label}_code${code}_uv [expr {1e6 * [dict get $found tail]}]
            if {$code == 8} {
                set middle_found $found
            }
        }
        set steps [lmap lower [lrange $tails 0 end-1] upper [lrange $tails 1 end] {expr {abs($upper - $lower)}}]
        set tight [dict get [train_tail [lindex [dict get $results tight] 0 0] $long $window] tail]
        set fine [dict get [train_tail [lindex [dict get $results fine] 0 0] $long $window] tail]
        set scatter [tcl::mathfunc::max [expr {abs($tight - [dict get $middle_found tail])}] \
            [expr {abs($fine - [dict get $middle_found tail])}] \
            [expr {[dict get $middle_found spread] / sqrt($resolution_count)}]]
        report ${label}_own_uv [expr {1e6 * [dict get $middle_found own]}]
        report ${label}_step_least_uv [expr {1e6 * [tcl::mathfunc::min {*}$steps]}]
        report ${label}_step_mean_uv [expr {1e6 * [tcl::mathop::+ {*}$steps] / [llength $steps]}]
        report ${label}_tolerance_uv [expr {1e6 * ($tight - [dict get $middle_found tail])}]
        report ${label}_time_step_uv [expr {1e6 * ($fine - [dict get $middle_found tail])}]
        report ${label}_pulse_spread_uv [expr {1e6 * [dict get $middle_found spread]}]
        report ${label}_resolution [expr {[tcl::mathfunc::min {*}$steps] / max($scatter, 1e-9)}]
        set crossing [crossing $tails]
        if {$crossing eq {}} {
            puts "# $label: the tail keeps one sign over every code"
        } else {
            report ${label}_crossing_code $crossing
        }
    }
}

# the code, interpolated, at which the tail of a list by code first turns negative
proc trim::crossing {tails} {
    for {set code 0} {$code < [llength $tails] - 1} {incr code} {
        set lower [lindex $tails $code]
        set upper [lindex $tails $code+1]
        if {$lower >= 0 && $upper < 0} {
            return [expr {$code + $lower / ($lower - $upper)}]
        }
    }
    return {}
}

# change of the last pulse of a train at a rate against the train at one tenth scaled by ten;
# a pulse that the channel no longer passes is a change of 100%
proc trim::rate_change {name gain q rate peak code} {
    variable rate_count
    set full [train_case $gain $q [expr {1.0 / $rate}] $rate_count $peak $code]
    set tenth [train_case $gain [expr {$q / 10.0}] [expr {1.0 / $rate}] $rate_count $peak $code]
    set results [batch [list [list ${name}_full [list $full] [train_stop $full] 20e-9] \
        [list ${name}_tenth [list $tenth] [train_stop $tenth] 20e-9]]]
    if {[catch {train_pulses [lindex [dict get $results ${name}_full] 0 0] $full} amplitudes]} {
        if {![string match "no positive pulse*" $amplitudes]} {
            error $amplitudes
        }
        puts "# $name: $amplitudes"
        return 100.0
    }
    return [scaled_change_pct $amplitudes [train_pulses [lindex [dict get $results ${name}_tenth] 0 0] $tenth]]
}

# rate at which each amplitude reaches a change of 2%, by bisection on a log scale, outside CI
proc trim::ratescan {} {
    variable scan_cases
    variable scan_range
    variable scan_steps
    lassign [pick_peak] peak
    lassign [search $peak] code
    report peak_code $peak
    report pzc_code $code
    foreach {label gain q} $scan_cases {
        lassign $scan_range low high
        set passed 0
        set failed 0
        for {set step 0} {$step < $scan_steps} {incr step} {
            set rate [expr {sqrt($low * $high)}]
            set change [rate_change scan_${label}_$step $gain $q $rate $peak $code]
            report scan_${label}_[expr {round($rate / 1e3)}]khz_change_pct $change
            if {$change <= 2.0} {
                set low $rate
                set passed $rate
            } else {
                set high $rate
                set failed $rate
            }
        }
        report scan_${label}_passed_khz [expr {$passed / 1e3}]
        report scan_${label}_failed_khz [expr {$failed / 1e3}]
    }
}

proc trim::main {arguments} {
    set runner::program trim
    set modes {trim bench mismatch resolution ratescan}
    set mode [lindex $arguments 0]
    if {$mode ni $modes} {
        fail "usage: trim.tcl [join $modes |] ?-option value ...?"
    }
    parse [lrange $arguments 1 end]
    if {[catch {$mode} message]} {
        fail $message
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    trim::main $argv
}
