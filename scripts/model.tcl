#!/usr/bin/env tclsh
# usage: model.tcl bench|train ?-option value ...?
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval model {
    namespace path ::runner
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # pulses compared, both gains at 50 and 80% of full scale, Cdet 20 pF
    variable pulses {high_50 1 100e-15 high_80 1 160e-15 low_50 0 2e-12 low_80 0 3.2e-12}
    variable stop 3e-6
    variable step 5e-9

    # ac sweep and the band each block is fitted over; the pzc and the shaper each carry a pair
    # of time constants of a few ns beside their cr and rc, which the fit keeps, because with one
    # pole each the fit moved the pzc zero by 10% to match the rest and the peaks by 3%
    variable sweep {dec 20 1e3 30e6}
    variable bands {preamp {1e3 10e6} pzc {1e3 10e6} shaper {1e3 10e6}}
    variable iterations 12

    # nodes of the front end on either side of each block
    variable probes {pre xafe.pre x xafe.x out out}

    # detector pulse of benches/detector.spice
    variable edge 2e-9
    variable top 8e-9

    # random train: 2 pC at the specified mean rate of 500 kHz, each read from its arrival to the
    # next or for 1 us, where a lone pulse has long passed its peak
    variable train_count 5000
    variable train_rate 500e3
    variable train_charge 2e-12
    variable train_window 1e-6
}

# complex numbers as {re im} pairs
proc model::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by zero in a transfer function"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc model::magnitude {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

# (j w)^power
proc model::power {w power} {
    set value [expr {pow($w, $power)}]
    switch [expr {$power % 4}] {
        0 {return [list $value 0.0]}
        1 {return [list 0.0 $value]}
        2 {return [list [expr {-$value}] 0.0]}
        3 {return [list 0.0 [expr {-$value}]]}
    }
}

# polynomial in s = j w with coefficients from the constant term up
proc model::polynomial {coefficients w} {
    set re 0.0
    set im 0.0
    set index 0
    foreach coefficient $coefficients {
        lassign [power $w $index] term_re term_im
        set re [expr {$re + $coefficient * $term_re}]
        set im [expr {$im + $coefficient * $term_im}]
        incr index
    }
    return [list $re $im]
}

# N(s)/D(s) at a frequency in Hz
proc model::response {numerator denominator frequency} {
    set w [expr {2.0 * acos(-1) * $frequency}]
    return [divide [polynomial $numerator $w] [polynomial $denominator $w]]
}

# least squares by the normal equations, solved by Gauss-Jordan elimination with partial pivoting
proc model::solve {rows targets} {
    set count [llength [lindex $rows 0]]
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows target $targets {
            set sum [expr {$sum + [lindex $row $i] * $target}]
        }
        lappend line $sum
        lappend matrix $line
    }
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set i $column} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "the fit is singular: too few distinct frequencies"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < $count} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $count} {incr i} {
        lappend solution [expr {[lindex $matrix $i $count] / [lindex $matrix $i $i]}]
    }
    return $solution
}

# rational fit N(s)/D(s) with D's constant term 1, by weighted linear least squares on
# N - H D = 0 repeated with the weight 1/|D| of the previous pass; coefficients from the constant term up
proc model::fit {frequencies values zeros poles {iterations 12}} {
    if {[llength $frequencies] != [llength $values]} {
        error "[llength $frequencies] frequencies against [llength $values] values"
    }
    if {2 * [llength $frequencies] < $zeros + $poles + 1} {
        error "a fit of $zeros zeros and $poles poles needs more than [llength $frequencies] points"
    }

    # time in units of the band's geometric mean, so that the equations stay conditioned
    set scale [expr {1.0 / (2.0 * acos(-1) * sqrt([lindex $frequencies 0] * [lindex $frequencies end]))}]
    set denominator [concat 1.0 [lrepeat $poles 0.0]]
    for {set pass 0} {$pass < $iterations} {incr pass} {
        set rows {}
        set targets {}
        foreach frequency $frequencies value $values {
            set w [expr {2.0 * acos(-1) * $frequency * $scale}]
            set weight [expr {1.0 / [magnitude [polynomial $denominator $w]]}]
            set real {}
            set imaginary {}
            for {set p 0} {$p <= $zeros} {incr p} {
                lassign [power $w $p] re im
                lappend real [expr {$weight * $re}]
                lappend imaginary [expr {$weight * $im}]
            }
            for {set q 1} {$q <= $poles} {incr q} {
                lassign [multiply $value [power $w $q]] re im
                lappend real [expr {-$weight * $re}]
                lappend imaginary [expr {-$weight * $im}]
            }
            lappend rows $real $imaginary
            lappend targets [expr {$weight * [lindex $value 0]}] [expr {$weight * [lindex $value 1]}]
        }
        set solution [solve $rows $targets]
        set numerator [lrange $solution 0 $zeros]
        set denominator [concat 1.0 [lrange $solution [expr {$zeros + 1}] end]]
    }

    set result {}
    foreach part {numerator denominator} {
        set index 0
        dict set result $part [lmap coefficient [set $part] {
            set coefficient [expr {$coefficient * pow($scale, $index)}]
            incr index
            set coefficient
        }]
    }
    return $result
}

# largest deviation of a fit from the data, in percent of the data's magnitude
proc model::fit_error_pct {fit frequencies values} {
    set worst 0.0
    foreach frequency $frequencies value $values {
        lassign [response [dict get $fit numerator] [dict get $fit denominator] $frequency] re im
        set deviation [magnitude [list [expr {$re - [lindex $value 0]}] [expr {$im - [lindex $value 1]}]]]
        set worst [expr {max($worst, 100.0 * $deviation / [magnitude $value])}]
    }
    return $worst
}

# time constants of 1 + a s + b s^2, the longer first; complex poles have none
proc model::time_constants {denominator} {
    lassign $denominator one first second
    if {$second == 0} {
        return [list $first]
    }
    set discriminant [expr {$first * $first - 4.0 * $second}]
    if {$discriminant < 0 || $first <= 0 || $second < 0} {
        error "the fitted poles are not two real poles in the left half plane (1 + $first s + $second s^2)"
    }
    set root [expr {sqrt($discriminant)}]
    return [list [expr {($first + $root) / 2.0}] [expr {($first - $root) / 2.0}]]
}

# frequency and complex columns of an ac wrdata file: frequency -> list of {re im} per probe
proc model::read_ac {path probes} {
    if {![file readable $path]} {
        error "no ac file $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set columns [expr {1 + 2 * $probes}]
    set frequencies {}
    set values {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || ([llength $frequencies] == 0 && ![regexp $number [lindex $words 0]])} {
            continue
        }
        if {[llength $words] != $columns} {
            error "garbled line in $path: $line"
        }
        foreach word $words {
            if {![regexp $number $word]} {
                error "garbled line in $path: $line"
            }
        }
        set frequency [expr {double([lindex $words 0])}]
        if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
            error "frequency does not rise in $path at $frequency"
        }
        lappend frequencies $frequency
        set row {}
        for {set probe 0} {$probe < $probes} {incr probe} {
            lappend row [list [expr {double([lindex $words [expr {1 + 2 * $probe}]])}] [expr {double([lindex $words [expr {2 + 2 * $probe}]])}]]
        }
        lappend values $row
    }
    if {[llength $frequencies] < 2} {
        error "no sweep in $path"
    }
    return [list $frequencies $values]
}

# the points of a sweep inside a band, with the transfer from one probe to another
proc model::transfer {sweep from to band} {
    lassign $sweep frequencies values
    lassign $band low high
    set inside {}
    set ratios {}
    foreach frequency $frequencies row $values {
        if {$frequency >= $low * 0.999 && $frequency <= $high * 1.001} {
            lappend inside $frequency
            lappend ratios [expr {$from eq {} ? [lindex $row $to] : [divide [lindex $row $to] [lindex $row $from]]}]
        }
    }
    return [list $inside $ratios]
}

# ac deck: the rest level of out, then pre, x and out per ampere of detector current, in each gain
proc model::ac_deck {name peak code} {
    variable sweep
    variable probes
    set lines [trim::preamble "model block run $name" {} [dict create peak_code $peak pzc_code $code]]
    foreach gain {1 0} {
        lappend lines "alterparam gain = $gain" "reset" "op" "let rest = v(out)" "echo \"rest_$gain = \$&rest\""
        lappend lines "ac $sweep"
        set columns [join [lmap {label node} $probes {string cat "real(v($node)) imag(v($node))"}]]
        lappend lines "wrdata [file join [option dir] ${name}_$gain.txt] $columns"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# model parameters from the ac runs: the preamp per gain, the pzc and shaper from the low-gain run
proc model::parameters {sweeps rest leakage} {
    variable bands
    variable iterations
    set found {}
    set fits {}
    foreach gain {1 0} label {high low} {
        set sweep [dict get $sweeps $gain]
        lassign [transfer $sweep {} 0 [dict get $bands preamp]] frequencies ratios
        set fit [fit $frequencies $ratios 0 2 $iterations]
        lassign [time_constants [dict get $fit denominator]] tau_f tau_rise
        set rf [expr {-[lindex [dict get $fit numerator] 0]}]
        if {$rf <= 0} {
            error "pre does not fall for charge into in in the $label gain"
        }
        dict set found cf_$label [expr {$tau_f / $rf}]
        dict set found tau_f_$label $tau_f
        dict set found tau_rise_$label $tau_rise
        dict set found rf_$label $rf
        dict set fits preamp_$label [fit_error_pct $fit $frequencies $ratios]
    }

    # pzc: the cancelling zero and the cr pole, with the stray pair above them
    set sweep [dict get $sweeps 0]
    lassign [transfer $sweep 0 1 [dict get $bands pzc]] frequencies ratios
    set fit [fit $frequencies $ratios 2 2 $iterations]
    set numerator [dict get $fit numerator]
    set pzc_gain [lindex $numerator 0]
    if {$pzc_gain <= 0} {
        error "x does not follow pre at low frequency"
    }
    lassign [time_constants [lmap coefficient $numerator {expr {$coefficient / $pzc_gain}}]] tau_z tau_stray_zero
    lassign [time_constants [dict get $fit denominator]] tau_cr tau_stray_pole
    dict set found pzc_gain $pzc_gain
    foreach name {tau_z tau_cr tau_stray_zero tau_stray_pole} {
        dict set found $name [set $name]
    }
    dict set fits pzc [fit_error_pct $fit $frequencies $ratios]

    # shaper: the rc pole, the amplifier's pole and the zero of the feedthrough of ci
    lassign [transfer $sweep 1 2 [dict get $bands shaper]] frequencies ratios
    set fit [fit $frequencies $ratios 1 2 $iterations]
    lassign [dict get $fit numerator] shaper_gain slope
    set shaper_gain [expr {-$shaper_gain}]
    if {$shaper_gain <= 0} {
        error "out does not fall for a rise of x at low frequency"
    }
    lassign [time_constants [dict get $fit denominator]] tau_rc tau_amplifier
    dict set found shaper_gain $shaper_gain
    dict set found tau_rc $tau_rc
    dict set found tau_amplifier $tau_amplifier
    dict set found tau_feedthrough [expr {$slope / $shaper_gain}]
    dict set fits shaper [fit_error_pct $fit $frequencies $ratios]

    # out rests where the transistors do, with the detector leakage through rf and the chain
    dict set found baseline [expr {[dict get $rest 0] - [dict get $found pzc_gain] * [dict get $found shaper_gain] * [dict get $found rf_low] * $leakage}]
    return [list $found $fits]
}

# the model on the detector of the fixture, as the circuit lines of a trim deck
proc model::circuit {found} {
    variable root
    set names {cf_high cf_low tau_f_high tau_f_low tau_rise_high tau_rise_low tau_z tau_cr pzc_gain tau_stray_zero
        tau_stray_pole tau_rc shaper_gain tau_amplifier tau_feedthrough baseline}
    set card ".model afe_model afe"
    foreach name $names {
        append card [format " %s=%.8g" $name [dict get $found $name]]
    }
    append card " select_level={vdd/2}"
    return [list $card "nafe in out hg 0 afe_model" ".include \"[file join $root benches detector.spice]\""]
}

# amplitude of the pulse from the detector in each wave, against the baseline before it
proc model::amplitudes {waves} {
    variable stop
    set start [dict get $trim::quiet t0]
    return [lmap wave $waves {dict get [measure::pulse $wave [trim::baseline $wave $start] $start $stop] amplitude}]
}

# signed error of each model amplitude against the transistors', in percent
proc model::errors {transistors models} {
    if {[llength $transistors] == 0 || [llength $transistors] != [llength $models]} {
        error "[llength $models] model amplitudes against [llength $transistors] from the transistors"
    }
    return [lmap reference $transistors value $models {measure::relative_pct $reference $value}]
}

proc model::worst {errors} {
    if {[llength $errors] == 0} {
        error "no errors to choose from"
    }
    return [tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]]
}

# the trim codes at the corner and the model's parameters from the blocks there; extra runs
# of the transistors go in the same batch
proc model::blocks {{extra {}}} {
    lassign [trim::pick_peak] peak
    lassign [trim::search $peak] code
    report peak_code $peak
    report pzc_code $code

    set results [runner::batch [concat [list [list blocks [ac_deck blocks $peak $code] 0]] [lmap run $extra {
        trim::job {*}[string map [list @peak $peak @code $code] $run]
    }]]]
    set run [lindex [dict get $results blocks] 1]
    set rest [dict create 1 [dict get [runner::logged $run rest_1] rest_1] 0 [dict get [runner::logged $run rest_0] rest_0]]
    set sweeps {}
    foreach gain {1 0} {
        dict set sweeps $gain [read_ac [file join [option dir] blocks_$gain.txt] 3]
    }
    lassign [parameters $sweeps $rest [option leakage 1e-9]] found fits

    report cf_high_ff [expr {1e15 * [dict get $found cf_high]}]
    report cf_low_pf [expr {1e12 * [dict get $found cf_low]}]
    foreach name {tau_f_high tau_f_low tau_rise_high tau_rise_low tau_z tau_cr tau_stray_zero tau_stray_pole tau_rc tau_amplifier tau_feedthrough} {
        report ${name}_ns [expr {1e9 * [dict get $found $name]}]
    }
    foreach label {high low} {
        report pzc_error_${label}_pct [expr {100.0 * ([dict get $found tau_z] / [dict get $found tau_f_$label] - 1.0)}]
    }
    report pzc_gain [dict get $found pzc_gain]
    report shaper_gain [dict get $found shaper_gain]
    report baseline_v [dict get $found baseline]
    dict for {block error} $fits {
        report fit_error_${block}_pct $error
    }
    return [list $found $results $peak $code]
}

proc model::bench {} {
    variable pulses
    variable stop
    variable step

    set cases {}
    foreach {label gain q} $pulses {
        lappend cases [dict create gain $gain q $q cdet 20e-12 peak_code @peak pzc_code @code]
    }
    lassign [blocks [list [list transistors $cases $stop $step]]] found results peak code
    set cases [string map [list @peak $peak @code $code] $cases]

    # the model on the same pulses
    set models [amplitudes [trim::simulate model $cases $stop $step [circuit $found]]]
    set transistors [amplitudes [lindex [dict get $results transistors] 0]]
    set errors [errors $transistors $models]
    foreach {label gain q} $pulses transistor $transistors model $models error $errors {
        report transistor_${label}_mv [expr {1e3 * $transistor}]
        report model_${label}_mv [expr {1e3 * $model}]
        report peak_error_${label}_pct $error
    }
    report peak_error_pct [worst $errors]
}

# arrival times of a seeded poisson process from start at a mean rate
proc model::arrivals {count rate start seed} {
    if {$count < 1 || $rate <= 0} {
        error "a train needs a positive count and rate, not $count at $rate"
    }
    expr {srand($seed)}
    set times {}
    set time $start
    for {set index 0} {$index < $count} {incr index} {
        lappend times $time
        set time [expr {$time - log(1.0 - rand()) / $rate}]
    }
    return $times
}

# the detector current of pulses at the given times, each a trapezoid of charge q like the
# fixture's; overlapping pulses add, so the corners of every pulse are joined and summed
proc model::train_current {times q} {
    variable edge
    variable top
    set height [expr {$q / ($edge + $top)}]
    set corners {}
    foreach time $times {
        lappend corners $time [expr {$time + $edge}] [expr {$time + $edge + $top}] [expr {$time + 2 * $edge + $top}]
    }
    set corners [lsort -real -unique $corners]
    set points {}
    set first 0
    foreach corner $corners {
        while {$first < [llength $times] && [lindex $times $first] + 2 * $edge + $top < $corner} {
            incr first
        }
        set sum 0.0
        for {set index $first} {$index < [llength $times] && [lindex $times $index] <= $corner} {incr index} {
            set t [expr {$corner - [lindex $times $index]}]
            set sum [expr {$sum + ($t < $edge ? $t / $edge : $t <= $edge + $top ? 1.0 : max(0.0, ($edge + $edge + $top - $t) / $edge))}]
        }
        lappend points $corner [expr {$height * $sum}]
    }
    return $points
}

# what a peak-sensing converter reads for each arrival: the highest out from the arrival to the
# next one, or for a window after it, less the baseline; the windows follow each other, so one
# pass through the wave serves them all
proc model::train_amplitudes {wave times window baseline} {
    set samples [dict get $wave time]
    set values [dict get $wave value]
    set count [llength $samples]
    set end [lindex $samples end]
    set index 0
    set amplitudes {}
    foreach time $times next [concat [lrange $times 1 end] [list {}]] {
        set to [expr {$time + $window}]
        if {$next ne {} && $next < $to} {
            set to $next
        }
        if {$to > $end} {
            error "the run ends at $end, before the pulse at $time is read"
        }
        while {$index < $count && [lindex $samples $index] < $time} {
            incr index
        }
        set highest {}
        while {$index < $count && [lindex $samples $index] <= $to} {
            set value [lindex $values $index]
            if {$highest eq {} || $value > $highest} {
                set highest $value
            }
            incr index
        }
        if {$highest eq {}} {
            error "no sample between $time and $to"
        }
        lappend amplitudes [expr {$highest - $baseline}]
    }
    return $amplitudes
}

# value below which a share of a sorted list lies
proc model::percentile {sorted share} {
    set index [expr {min([llength $sorted] - 1, int(floor($share * [llength $sorted])))}]
    return [lindex $sorted $index]
}

# a seeded random train on the model, outside CI
proc model::train {} {
    variable train_count
    variable train_rate
    variable train_charge
    variable train_window
    variable stop
    variable step
    set count [option count $train_count]
    set seed [option seed 1]

    lassign [blocks] found
    set circuit [circuit $found]
    set single [list [dict create gain 0 q $train_charge cdet 20e-12]]
    set lone [lindex [amplitudes [trim::simulate lone $single $stop $step $circuit]] 0]

    set start [dict get $trim::quiet t0]
    set times [arrivals $count $train_rate $start $seed]
    set points [train_current $times $train_charge]
    set end [expr {[lindex $times end] + $train_window + 1e-6}]
    lappend circuit "itrain 0 in pwl([join [lmap value $points {format %.9g $value}]])"
    set wave [lindex [trim::simulate train [list [dict create gain 0 q 0 cdet 20e-12]] $end $step $circuit] 0]

    set baseline [trim::baseline $wave $start]
    set changes [lmap amplitude [train_amplitudes $wave $times $train_window $baseline] {measure::relative_pct $lone $amplitude}]
    set sorted [lsort -real $changes]
    set within 0
    foreach change $changes {
        if {abs($change) <= 2.0} {
            incr within
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$changes] / $count}]
    set spread [expr {sqrt([tcl::mathop::+ {*}[lmap change $changes {expr {($change - $mean) ** 2}}]] / $count)}]
    report train_count $count
    report train_seed $seed
    report train_mean_rate_khz [expr {1e-3 * ($count - 1) / ([lindex $times end] - $start)}]
    report lone_amplitude_mv [expr {1e3 * $lone}]
    report change_mean_pct $mean
    report change_sigma_pct $spread
    foreach share {0.01 0.05 0.25 0.5 0.75 0.95 0.99} {
        report change_p[format %02d [expr {round(100 * $share)}]]_pct [percentile $sorted $share]
    }
    report change_least_pct [lindex $sorted 0]
    report change_greatest_pct [lindex $sorted end]
    report within_2pct_share [expr {double($within) / $count}]
    set stream [open [file join [option dir] train_changes.txt] w]
    foreach time $times change $changes {
        puts $stream [format "%.9g %.6g" $time $change]
    }
    close $stream
}

proc model::main {arguments} {
    set runner::program model
    set mode [lindex $arguments 0]
    if {$mode ni {bench train}} {
        fail "usage: model.tcl bench|train ?-option value ...?"
    }
    parse [lrange $arguments 1 end]
    foreach {name kind} {count integer seed integer} {
        if {[dict exists $runner::settings $name] && (![string is $kind -strict [option $name]] || [option $name] < 1)} {
            fail "-$name takes a positive $kind, not [option $name]"
        }
    }
    if {[catch $mode message]} {
        fail $message
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    model::main $argv
}
