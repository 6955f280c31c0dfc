package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval static_phase {}

proc static_phase::fail {message} {
    return -code error -level 2 $message
}

# CYCLE CHARGES
# Charge of a current between consecutive boundaries, with the running integral
# interpolated at each boundary.
proc static_phase::cycle_charges {times current boundaries} {
    measure::check_count $boundaries 2 "boundary list"
    measure::check_increasing $boundaries "boundary list"
    set running [measure::running_integral $times $current]
    set at [lmap t $boundaries {measure::value_at $times $running $t}]
    return [lmap from [lrange $at 0 end-1] to [lrange $at 1 end] {expr {$to - $from}}]
}

# LEAST SQUARES
# Each row holds the regressors of one sample. Returns the coefficients and the
# largest residual. The normal equations are solved by Gaussian elimination
# with partial pivoting, and a singular set fails.
proc static_phase::least_squares {rows values} {
    set count [llength $rows]
    if {$count != [llength $values]} {fail "$count rows but [llength $values] values"}
    set width [llength [lindex $rows 0]]
    if {$width < 1} {fail "a row holds no regressor"}
    measure::check_count $rows [expr {$width + 1}] "sample list"
    foreach row $rows {
        if {[llength $row] != $width} {fail "rows of unequal length"}
        measure::check_numbers $row "regressors"
    }
    measure::check_numbers $values "values"

    set matrix {}
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach row $rows {set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]}
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $values {set sum [expr {$sum + [lindex $row $i] * $value}]}
        lappend line $sum
        lappend matrix $line
    }

    for {set column 0} {$column < $width} {incr column} {
        set pivot $column
        for {set i $column} {$i < $width} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {set pivot $i}
        }
        set scale [lindex $matrix $pivot $column]
        set largest 0.0
        foreach line $matrix {set largest [expr {max($largest, abs([lindex $line $column]))}]}
        if {$largest == 0 || abs($scale) < 1e-12 * $largest} {fail "the samples do not fix coefficient $column"}
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < $width} {incr i} {
            if {$i == $column} continue
            set factor [expr {[lindex $matrix $i $column] / double($scale)}]
            set line {}
            foreach a [lindex $matrix $i] b [lindex $matrix $column] {lappend line [expr {$a - $factor * $b}]}
            lset matrix $i $line
        }
    }
    set coefficients {}
    for {set i 0} {$i < $width} {incr i} {
        lappend coefficients [expr {[lindex $matrix $i end] / double([lindex $matrix $i $i])}]
    }

    set worst 0.0
    foreach row $rows value $values {
        set fit 0.0
        foreach x $row c $coefficients {set fit [expr {$fit + $x * $c}]}
        set worst [expr {max($worst, abs($value - $fit))}]
    }
    return [dict create coefficients $coefficients residual $worst]
}

# COMPARATOR THRESHOLD
# The input at which the decisions change from 0 to 1, halfway between the two
# nearest inputs on either side. Every input above must give 1 and every input
# below 0, and both sides must be present.
proc static_phase::threshold {inputs decisions} {
    if {[llength $inputs] != [llength $decisions]} {fail "[llength $inputs] inputs but [llength $decisions] decisions"}
    measure::check_count $inputs 2 "input list"
    measure::check_numbers $inputs "inputs"
    foreach decision $decisions {
        if {$decision ni {0 1}} {fail "a decision must be 0 or 1, not '$decision'"}
    }
    set pairs [lsort -real -index 0 [lmap x $inputs d $decisions {list $x $d}]]
    set ordered [join [lmap pair $pairs {lindex $pair 1}] ""]
    if {![regexp {^(0+)(1+)$} $ordered -> low high]} {
        if {[regexp {^0+$|^1+$} $ordered]} {fail "every decision is $ordered: the threshold lies outside the inputs"}
        fail "the decisions do not rise once with the input ($ordered)"
    }
    set index [string length $low]
    set below [lindex $pairs $index-1 0]
    set above [lindex $pairs $index 0]
    if {$below == $above} {fail "one input gives both decisions"}
    return [dict create threshold [expr {0.5 * ($below + $above)}] below $below above $above]
}

# ZERO-CHARGE SKEW
# The pump's charge over a cycle against the fb skew is taken as the broken
# line through the measured points, and must rise at every step. The skew at
# which it cancels the other charges of the cycle is the static phase error,
# and a level outside the measured charges fails.
proc static_phase::zero_skew {skews charges other} {
    if {[llength $skews] != [llength $charges]} {fail "[llength $skews] skews but [llength $charges] charges"}
    measure::check_count $skews 2 "skew list"
    measure::check_numbers [concat $skews $charges [list $other]] "charge curve"
    set points [lsort -real -index 0 [lmap s $skews q $charges {list $s $q}]]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {[lindex $b 0] == [lindex $a 0]} {fail "two cycles at the same skew [lindex $a 0]"}
        if {[lindex $b 1] <= [lindex $a 1]} {fail "the pump's charge does not rise with fb late between [lindex $a 0] and [lindex $b 0]"}
    }
    set level [expr {-$other}]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a s0 q0
        lassign $b s1 q1
        if {$level >= $q0 && $level <= $q1} {
            return [expr {$s0 + ($s1 - $s0) * ($level - $q0) / double($q1 - $q0)}]
        }
    }
    fail "the charge [expr {$level}] lies outside the measured skews"
}

# WINDOW GATE
# Points of a piecewise-linear gate that is 1 inside the given spans and 0
# outside, with ramps of the given length before each span starts and after
# it ends. Spans come as a flat list of start and end times in any order, and
# spans that overlap or touch within two ramps are merged.
proc static_phase::window_gate {spans ramp} {
    if {[llength $spans] % 2 != 0} {fail "spans come in pairs of start and end"}
    measure::check_count $spans 2 "span list"
    measure::check_numbers [concat $spans [list $ramp]] "spans"
    if {$ramp <= 0} {fail "the ramp must be positive"}
    set pairs {}
    foreach {from to} $spans {
        if {$to <= $from} {fail "a span ends at $to, not after its start $from"}
        lappend pairs [list $from $to]
    }
    set merged {}
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair from to
        if {[llength $merged] > 0 && $from <= [lindex $merged end 1] + 2 * $ramp} {
            lset merged end 1 [expr {max([lindex $merged end 1], $to)}]
        } else {
            lappend merged [list $from $to]
        }
    }
    if {[lindex $merged 0 0] - $ramp < 0} {fail "the first span starts before the run"}
    set points {0 0}
    foreach pair $merged {
        lassign $pair from to
        lappend points [expr {$from - $ramp}] 0 $from 1 $to 1 [expr {$to + $ramp}] 0
    }
    return $points
}

# WORST SEED
# Takes a dict of seed to value and returns the seed and value of largest size.
# A tie keeps the first seed listed.
proc static_phase::worst_seed {values} {
    if {[catch {dict size $values} size] || $size == 0} {fail "no seed values"}
    measure::check_numbers [dict values $values] "seed values"
    set worst ""
    dict for {seed value} $values {
        if {$worst eq "" || abs($value) > abs([lindex $worst 1])} {set worst [list $seed $value]}
    }
    return $worst
}

# ONE SEED
# Each list holds one value per measured cycle: the fb skew at the PFD, the
# charges that the pump, the comparator and every other tap put into vf, the
# input vf - vdac that the comparator's sampling capacitor saw before the cycle
# (it charges from vf by that much), the input at its decision, and the
# decision. In lock the tracker dithers, so vf - vdac sits at the comparator's
# threshold and the decisions are half 1 and half 0. The comparator's charge
# there is its fit at the threshold with the decision term averaged out.
proc static_phase::seed_figures {cycles} {
    foreach name {skew pump comparator other charge_input decision_input decision} {
        if {![dict exists $cycles $name]} {fail "no per-cycle list '$name'"}
        set $name [dict get $cycles $name]
    }
    set count [llength $skew]
    foreach name {pump comparator other charge_input decision_input decision} {
        if {[llength [set $name]] != $count} {fail "$count skews but [llength [set $name]] values of $name"}
    }

    set rows [lmap x $charge_input d $decision {
        if {$d ni {0 1}} {fail "a decision must be 0 or 1, not '$d'"}
        list 1.0 $x [expr {2 * $d - 1}]
    }]
    set comparator_fit [least_squares $rows $comparator]
    lassign [dict get $comparator_fit coefficients] fixed per_volt per_decision
    set offset [dict get [threshold $decision_input $decision] threshold]
    set comparator_charge [expr {$fixed + $per_volt * $offset}]
    set other_charge [measure::mean $other]

    set error [zero_skew $skew $pump [expr {$comparator_charge + $other_charge}]]
    set without_comparator [zero_skew $skew $pump $other_charge]
    set pump_zero [zero_skew $skew $pump 0]
    return [dict create \
                error $error \
                pump_zero $pump_zero \
                comparator_share [expr {$error - $without_comparator}] \
                other_share [expr {$without_comparator - $pump_zero}] \
                offset $offset \
                comparator_charge $comparator_charge \
                comparator_per_volt $per_volt \
                comparator_per_decision $per_decision \
                comparator_residual [dict get $comparator_fit residual]]
}

# PUMP SETTING
# The register block's pump setting for an output frequency and band. The 24
# settings come in the pump table's order [mode][band], with modes 0, 1 and 2
# for N = 12, 14 and 16.
proc static_phase::pump_setting {settings output_hz reference_hz band} {
    if {[llength $settings] != 24} {fail "the pump table holds [llength $settings] settings, not 24"}
    foreach setting $settings {
        if {$setting ni {0 1 2 3}} {fail "a pump setting must be 0 to 3, not '$setting'"}
    }
    measure::check_numbers [list $output_hz $reference_hz] "frequencies"
    set ratio [expr {double($output_hz) / $reference_hz}]
    set mode [lsearch -exact {12 14 16} [expr {round($ratio)}]]
    if {$mode < 0 || abs($ratio - round($ratio)) > 1e-6} {fail "$output_hz Hz is not 12, 14 or 16 times the reference"}
    if {![string is integer -strict $band] || $band < 0 || $band > 7} {fail "a band must be 0 to 7, not '$band'"}
    return [lindex $settings [expr {8 * $mode + $band}]]
}

# LOCK CODE
# Code at which a band reaches the target frequency, interpolated between the
# band's frequencies at the listed codes, which must rise with the code.
proc static_phase::lock_code {codes frequencies target} {
    if {[llength $codes] != [llength $frequencies]} {fail "[llength $codes] codes but [llength $frequencies] frequencies"}
    measure::check_count $codes 2 "code list"
    measure::check_increasing $codes "code list"
    measure::check_increasing $frequencies "band frequencies"
    measure::check_numbers [list $target] "target"
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] f_low [lrange $frequencies 0 end-1] f_high [lrange $frequencies 1 end] {
        if {$target >= $f_low && $target <= $f_high} {
            return [expr {$low + ($high - $low) * ($target - $f_low) / double($f_high - $f_low)}]
        }
    }
    fail "the band does not reach $target"
}
