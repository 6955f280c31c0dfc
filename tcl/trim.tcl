package require Tcl 8.6

namespace eval trim {
    variable samples_per_period 256
}

# The input checks come from measure.tcl, which must be sourced first. Every
# procedure fails with an error on input that it cannot use.
proc trim::fail {message} {
    return -code error -level 2 $message
}

proc trim::check_positive_integer {value what} {
    if {![string is integer -strict $value] || $value < 1} {fail "$what must be a positive integer, not '$value'"}
}

# FOURIER SERIES
# Mean, amplitudes and phases of the first harmonics over count whole periods
# from start, so that value(start + t) = mean + sum of A_k sin(2 pi k t / period + phi_k),
# with phi_k in degrees as ngspice's SIN source takes it. The waveform is
# interpolated at a fixed number of points a period.
proc trim::fourier {times values start period count harmonics} {
    variable samples_per_period
    measure::check_waveform $times $values
    measure::check_numbers [list $start $period] "fourier window"
    if {$period <= 0} {fail "period must be positive"}
    check_positive_integer $count "period count"
    check_positive_integer $harmonics "harmonic count"
    set points $samples_per_period
    if {2 * $harmonics >= $points} {fail "$harmonics harmonics need more than $points points a period"}

    set samples {}
    set total [expr {$points * $count}]
    for {set j 0} {$j < $total} {incr j} {
        lappend samples [measure::value_at $times $values [expr {$start + $j * $period / double($points)}]]
    }
    set pi [expr {acos(-1)}]
    set amplitudes {}
    set phases {}
    for {set k 1} {$k <= $harmonics} {incr k} {
        set cosine 0.0
        set sine 0.0
        set j 0
        foreach sample $samples {
            set angle [expr {2 * $pi * $k * $j / double($points)}]
            set cosine [expr {$cosine + $sample * cos($angle)}]
            set sine [expr {$sine + $sample * sin($angle)}]
            incr j
        }
        set cosine [expr {2 * $cosine / $total}]
        set sine [expr {2 * $sine / $total}]
        lappend amplitudes [expr {hypot($cosine, $sine)}]
        lappend phases [expr {atan2($cosine, $sine) * 180 / $pi}]
    }
    return [dict create mean [measure::mean $samples] amplitudes $amplitudes phases $phases]
}

proc trim::series_value {series frequency t} {
    foreach key {mean amplitudes phases} {
        if {![dict exists $series $key]} {fail "the series has no $key"}
    }
    set amplitudes [dict get $series amplitudes]
    set phases [dict get $series phases]
    if {[llength $amplitudes] != [llength $phases] || [llength $amplitudes] == 0} {fail "the series needs one phase for each amplitude"}
    measure::check_numbers [concat [dict get $series mean] $amplitudes $phases $frequency $t] "series"
    set pi [expr {acos(-1)}]
    set value [dict get $series mean]
    set k 1
    foreach amplitude $amplitudes phase $phases {
        set value [expr {$value + $amplitude * sin(2 * $pi * $k * $frequency * $t + $phase * $pi / 180)}]
        incr k
    }
    return $value
}

# Largest difference between the series and the waveform, over samples_per_period
# points of the period that starts at start.
proc trim::series_error {series times values start period} {
    variable samples_per_period
    measure::check_numbers [list $start $period] "error window"
    if {$period <= 0} {fail "period must be positive"}
    set worst 0.0
    for {set j 0} {$j < $samples_per_period} {incr j} {
        set t [expr {$j * $period / double($samples_per_period)}]
        set error [expr {[series_value $series [expr {1.0 / $period}] $t] - [measure::value_at $times $values [expr {$start + $t}]]}]
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
}

# TRIM SEARCH
# Successive approximation from code 0, MSB first: bit k is set on the result,
# and cleared again when comparator 2 reads q2 = 1 (duty above 50 %).
proc trim::check_bit {bit} {
    if {![string is integer -strict $bit] || $bit < 0 || $bit > 4} {fail "trim bit must be 0 to 4, not '$bit'"}
}

proc trim::check_code {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {fail "trim code must be 0 to 31, not '$code'"}
}

proc trim::tested_code {result bit} {
    check_code $result
    check_bit $bit
    if {$result & ((2 << $bit) - 1)} {fail "result $result already has bits at or below bit $bit"}
    return [expr {$result | (1 << $bit)}]
}

proc trim::kept_code {code bit decision} {
    check_code $code
    check_bit $bit
    if {!($code & (1 << $bit))} {fail "code $code does not have bit $bit set"}
    if {$decision ni {0 1}} {fail "a decision must be 0 or 1, not '$decision'"}
    return [expr {$decision ? $code & ~(1 << $bit) : $code}]
}

# The decision is the level of q at read_time, which must lie in the outer
# fifth of the supply at that time and at every later sample.
proc trim::decision {times q read_time vdd} {
    measure::check_waveform $times $q
    measure::check_numbers [list $read_time $vdd] "read time and supply"
    set level [measure::value_at $times $q $read_time]
    set decision [expr {$level > 0.5 * $vdd}]
    foreach t $times value $q {
        if {$t < $read_time} {continue}
        if {$value > 0.2 * $vdd && $value < 0.8 * $vdd} {fail "q is at [format %.3f $value] V at $t s, undecided"}
        if {($value > 0.5 * $vdd) != $decision} {fail "q changes after the read time at $t s"}
    }
    if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {fail "q is at [format %.3f $level] V at the read time, undecided"}
    return $decision
}

# DETECTOR START
# Over a reference cycle the detector capacitor takes the mean resistor current
# and comparator 2's charge. Its settled mean is therefore the mean of the gate
# that drives it plus the resistance times the charge that comparator 2 gives
# it in one cycle, over that cycle.
proc trim::settled_level {gate_mean charge resistance cycle} {
    measure::check_numbers [list $gate_mean $charge $resistance $cycle] "settling input"
    if {$resistance <= 0 || $cycle <= 0} {fail "resistance and cycle must be positive"}
    return [expr {$gate_mean + $resistance * $charge / $cycle}]
}

# The two detector capacitors are handled as their common mode and their
# difference, because comparator 2 loads only the difference.
proc trim::modes {plus minus} {
    measure::check_numbers [list $plus $minus] "detector levels"
    return [list [expr {($plus + $minus) / 2.0}] [expr {$plus - $minus}]]
}

proc trim::sides {common difference} {
    measure::check_numbers [list $common $difference] "detector modes"
    return [list [expr {$common + $difference / 2.0}] [expr {$common - $difference / 2.0}]]
}

# A run's error is its window mean less its settled level. The error moves
# with the start by a slope near 1, and the start that clears it follows from
# that slope.
proc trim::next_start {start error slope} {
    measure::check_numbers [list $start $error $slope] "restart input"
    if {$slope <= 0} {fail "the error must rise with the start, not at slope $slope"}
    return [expr {$start - $error / double($slope)}]
}

# Slope through two runs of one code. Starts closer than least_move leave the
# slope as it was, because the errors then carry more noise than signal, and so
# does a slope outside 0.5 to 2.
proc trim::updated_slope {slope start1 error1 start2 error2 least_move} {
    measure::check_numbers [list $slope $start1 $error1 $start2 $error2 $least_move] "slope input"
    if {abs($start2 - $start1) < $least_move} {return $slope}
    set secant [expr {($error2 - $error1) / double($start2 - $start1)}]
    if {$secant < 0.5 || $secant > 2} {return $slope}
    return $secant
}

# A run counts when its capacitors started settled within the tolerances, or
# when the difference started on the far side of its settled value from the
# decision: comparator 2 is monotonic, so the settled difference would give
# the same decision. The errors are the run's means less the settled levels.
proc trim::accepted {difference_error common_error decision difference_tolerance common_tolerance} {
    measure::check_numbers [list $difference_error $common_error $difference_tolerance $common_tolerance] "start error"
    if {$decision ni {0 1}} {fail "a decision must be 0 or 1, not '$decision'"}
    if {$difference_tolerance <= 0 || $common_tolerance <= 0} {fail "tolerances must be positive"}
    if {abs($common_error) > $common_tolerance} {return 0}
    if {abs($difference_error) <= $difference_tolerance} {return 1}
    return [expr {$decision ? $difference_error < 0 : $difference_error > 0}]
}

# Threshold of comparator 2 in settled difference, from the seed's earlier
# decisions: those that gave 0 lie below it and those that gave 1 above it.
# Between them, or with no history, the nearer bound or zero serves.
proc trim::threshold {below above} {
    measure::check_numbers [concat $below $above] "decision history"
    set low [expr {[llength $below] ? [tcl::mathfunc::max {*}$below] : ""}]
    set high [expr {[llength $above] ? [tcl::mathfunc::min {*}$above] : ""}]
    if {$low ne "" && $high ne "" && $low >= $high} {fail "the decisions are not monotonic: 0 at $low, 1 at $high"}
    if {$low ne "" && $high ne ""} {return [expr {($low + $high) / 2.0}]}
    if {$low ne ""} {return [expr {max($low, 0.0)}]}
    if {$high ne ""} {return [expr {min($high, 0.0)}]}
    return 0.0
}

# Shift of a first start's difference towards the threshold, so that the
# expected decision holds whatever the miss. Near the threshold the decision
# is not known and a shift would cross it, so a difference within two margins
# of it gets none.
proc trim::start_shift {difference threshold margin} {
    measure::check_numbers [list $difference $threshold $margin] "start shift input"
    if {$margin < 0} {fail "margin must not be negative"}
    if {abs($difference - $threshold) < 2 * $margin} {return 0.0}
    return [expr {$difference > $threshold ? -$margin : $margin}]
}

# Linear through the two known codes nearest to code on either side, or
# through the two end codes when code lies outside them.
proc trim::interpolate {levels code} {
    check_code $code
    set codes [lsort -integer [dict keys $levels]]
    if {[llength $codes] < 2} {fail "interpolation needs two codes, not [llength $codes]"}
    foreach known $codes {
        check_code $known
        measure::check_numbers [list [dict get $levels $known]] "level at code $known"
    }
    if {[dict exists $levels $code]} {return [dict get $levels $code]}
    set index [lsearch -integer -sorted -bisect $codes $code]
    set below [expr {min(max($index, 0), [llength $codes] - 2)}]
    lassign [lrange $codes $below $below+1] low high
    set low_level [dict get $levels $low]
    set high_level [dict get $levels $high]
    return [expr {$low_level + ($high_level - $low_level) * ($code - $low) / double($high - $low)}]
}

# Settled level of a detector capacitor at code: the seed's own levels where
# they lie on both sides of it, otherwise the nominal curve moved to pass
# through the seed's nearest code.
proc trim::predicted_level {code seed_levels nominal_levels} {
    check_code $code
    if {[dict exists $seed_levels $code]} {
        measure::check_numbers [list [dict get $seed_levels $code]] "level at code $code"
        return [dict get $seed_levels $code]
    }
    if {[dict size $seed_levels] == 0} {return [interpolate $nominal_levels $code]}
    set codes [lsort -integer [dict keys $seed_levels]]
    if {[lindex $codes 0] < $code && [lindex $codes end] > $code} {
        return [interpolate $seed_levels $code]
    }
    set nearest [expr {$code < [lindex $codes 0] ? [lindex $codes 0] : [lindex $codes end]}]
    return [expr {[dict get $seed_levels $nearest] + [interpolate $nominal_levels $code] - [interpolate $nominal_levels $nearest]}]
}

# Largest difference between two periodic waveforms at the same phases, each
# from its own start and period.
proc trim::waveform_difference {times1 values1 start1 period1 times2 values2 start2 period2} {
    variable samples_per_period
    measure::check_numbers [list $start1 $period1 $start2 $period2] "comparison window"
    if {$period1 <= 0 || $period2 <= 0} {fail "periods must be positive"}
    set worst 0.0
    for {set j 0} {$j < $samples_per_period} {incr j} {
        set phase [expr {$j / double($samples_per_period)}]
        set difference [expr {[measure::value_at $times1 $values1 [expr {$start1 + $phase * $period1}]]
                              - [measure::value_at $times2 $values2 [expr {$start2 + $phase * $period2}]]}]
        set worst [expr {max($worst, abs($difference))}]
    }
    return $worst
}

# WORST OVER SEEDS
proc trim::farthest {values center} {
    measure::check_count $values 1 "value list"
    measure::check_numbers [concat $values [list $center]] "value list"
    return [expr {[measure::worst_abs [lmap value $values {expr {$value - $center}}]] + $center}]
}
