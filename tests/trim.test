package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl trim.tcl]

# HELPERS
# Numbers agree within 1e-4 of their size, or 1e-9 near zero.
customMatch close {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-4 * abs($e) + 1e-9} {return 0}
    }
    return 1
}}}

# Samples of mean + sum of A_k sin(2 pi k t / period + phi_k), with phi_k in
# degrees, at points a period over count periods.
proc harmonics {period count points mean terms} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set j 0} {$j <= $count * $points} {incr j} {
        set t [expr {$j * $period / double($points)}]
        set value $mean
        foreach {k amplitude phase} $terms {
            set value [expr {$value + $amplitude * sin(2 * $pi * $k * $t / $period + $phase * $pi / 180)}]
        }
        lappend times $t
        lappend values $value
    }
    return [list $times $values]
}

proc rounded {values digits} {
    return [lmap value $values {format %.${digits}f $value}]
}

# FOURIER SERIES
test fourier-two-harmonics {mean, amplitudes and phases of a known sum} -body {
    lassign [harmonics 2e-10 3 2000 0.2 {1 0.1 30 3 0.02 -60}] times values
    set series [trim::fourier $times $values 0 2e-10 3 3]
    concat [rounded [dict get $series mean] 5] [rounded [dict get $series amplitudes] 5] \
        [rounded [lmap phase [dict get $series phases] k {1 2 3} {expr {$k == 2 ? 0 : $phase}}] 2]
} -result {0.20000 0.10000 0.00000 0.02000 30.00 0.00 -60.00}

# A start a quarter period later adds 90 degrees to the first harmonic and 270
# (-90) to the third.
test fourier-start {the phases refer to the start} -body {
    lassign [harmonics 2e-10 4 2000 0.2 {1 0.1 30 3 0.02 -60}] times values
    set series [trim::fourier $times $values 0.5e-10 2e-10 3 3]
    rounded [lmap k {1 3} {lindex [dict get $series phases] [expr {$k - 1}]}] 2
} -result {120.00 -150.00}

# A square wave of +-1 has harmonics 4/pi, 0 and 4/(3 pi).
test fourier-square {amplitudes of a square wave} -body {
    set times {}
    set values {}
    for {set j 0} {$j < 4000} {incr j} {
        lappend times [expr {$j * 1e-12}] [expr {($j + 0.999) * 1e-12}]
        set level [expr {($j % 1000) < 500 ? 1.0 : -1.0}]
        lappend values $level $level
    }
    set series [trim::fourier $times $values 0 1e-9 3 3]
    rounded [concat [dict get $series mean] [dict get $series amplitudes]] 2
} -result {0.00 1.27 0.00 0.42}

test fourier-bad-input {zero period, zero count, too many harmonics, a window past the end, text} -body {
    lassign [harmonics 1e-9 2 200 0 {1 1 0}] times values
    list [catch {trim::fourier $times $values 0 0 1 3}] [catch {trim::fourier $times $values 0 1e-9 0 3}] \
        [catch {trim::fourier $times $values 0 1e-9 1 128}] [catch {trim::fourier $times $values 1.5e-9 1e-9 1 3}] \
        [catch {trim::fourier $times [lreplace $values 5 5 x] 0 1e-9 1 3}]
} -result {1 1 1 1 1}

test series-round-trip {the series gives back its waveform, and a dropped harmonic shows} -body {
    lassign [harmonics 2e-10 2 2000 0.2 {1 0.1 30 3 0.02 -60 5 0.01 10}] times values
    set full [trim::fourier $times $values 0 2e-10 2 5]
    set short [trim::fourier $times $values 0 2e-10 2 3]
    rounded [list [trim::series_error $full $times $values 0 2e-10] [trim::series_error $short $times $values 0 2e-10] \
                 [trim::series_value $full 5e9 0]] 4
} -result {0.0000 0.0100 0.2344}

test series-bad-input {a series without phases, unequal lists, text} -body {
    list [catch {trim::series_value {mean 0 amplitudes {1}} 1e9 0}] \
        [catch {trim::series_value {mean 0 amplitudes {1 2} phases {0}} 1e9 0}] \
        [catch {trim::series_value {mean x amplitudes {1} phases {0}} 1e9 0}]
} -result {1 1 1}

test waveform-difference {equal shapes at different periods agree, and an offset shows} -body {
    lassign [harmonics 2e-10 2 1000 0.1 {1 0.1 0 2 0.01 45}] times1 values1
    lassign [harmonics 3e-10 2 1000 0.1 {1 0.1 0 2 0.01 45}] times2 values2
    set shifted [lmap value $values2 {expr {$value + 1e-3}}]
    rounded [list [trim::waveform_difference $times1 $values1 2e-10 2e-10 $times2 $values2 0 3e-10] \
                 [trim::waveform_difference $times1 $values1 0 2e-10 $times2 $shifted 3e-10 3e-10]] 6
} -result {0.000000 0.001000}

# TRIM SEARCH
test search-steps {tested and kept codes for each bit} -body {
    list [trim::tested_code 0 4] [trim::kept_code 16 4 1] [trim::kept_code 16 4 0] [trim::tested_code 16 3] \
        [trim::kept_code 24 3 1] [trim::tested_code 10 0] [trim::kept_code 11 0 0]
} -result {16 0 16 24 16 11 11}

test search-bad-input {a bit already set, a bit not set, a bad decision, bit or code out of range} -body {
    list [catch {trim::tested_code 24 3}] [catch {trim::kept_code 8 4 0}] [catch {trim::kept_code 16 4 2}] \
        [catch {trim::tested_code 0 5}] [catch {trim::kept_code 32 4 0}] [catch {trim::tested_code x 4}]
} -result {1 1 1 1 1 1}

# The duty rises by 0.5 % a code from 45 % at code 0, and q = 1 above the
# threshold, so the search ends on the last code at or below it.
proc search {threshold} {
    set result 0
    set tested {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set code [trim::tested_code $result $bit]
        lappend tested $code
        set result [trim::kept_code $code $bit [expr {45 + 0.5 * $code > $threshold}]]
    }
    return [list $tested $result]
}

test search-known-answer {tested codes and result for a known duty line} -body {
    list [search 50.2] [search 40] [search 70] [search 52.7]
} -result {{{16 8 12 10 11} 10} {{16 8 4 2 1} 0} {{16 24 28 30 31} 31} {{16 8 12 14 15} 15}}

# q is sampled at 1 ns and must stay decided after it.
test decision-levels {a high and a low q} -body {
    list [trim::decision {0 0.5e-9 1e-9 1.5e-9} {0 0.7 0.7 0.7} 1e-9 0.7] \
        [trim::decision {0 0.5e-9 1e-9 1.5e-9} {0.7 0 0 0.01} 1e-9 0.7]
} -result {1 0}

test decision-bad {undecided at the read, undecided later, a change after the read, text} -body {
    list [catch {trim::decision {0 1e-9 2e-9} {0 0.35 0.7} 1e-9 0.7}] \
        [catch {trim::decision {0 1e-9 2e-9} {0 0.7 0.3} 1e-9 0.7}] \
        [catch {trim::decision {0 1e-9 2e-9} {0 0.7 0} 1e-9 0.7}] \
        [catch {trim::decision {0 1e-9 2e-9} {0 high 0.7} 1e-9 0.7}]
} -result {1 1 1 1}

# DETECTOR START
# 1 fC taken out each 4 ns cycle through 40 kOhm lowers the level by 10 mV.
test settled-level {charge sign and size} -body {
    rounded [list [trim::settled_level 0.35 -1e-15 40e3 4e-9] [trim::settled_level 0.35 1e-15 40e3 4e-9]] 4
} -result {0.3400 0.3600}

test settled-level-bad {zero resistance, zero cycle, text} -body {
    list [catch {trim::settled_level 0.35 0 0 4e-9}] [catch {trim::settled_level 0.35 0 40e3 0}] \
        [catch {trim::settled_level 0.35 q 40e3 4e-9}]
} -result {1 1 1}

test modes-and-sides {common mode and difference, and back} -body {
    concat [trim::modes 0.36 0.34] [trim::sides 0.35 0.02] [trim::sides {*}[trim::modes 0.31 0.38]]
} -match close -result {0.35 0.02 0.36 0.34 0.31 0.38}

# On a line error = 1.05 (start - 0.35) every start restarts at 0.35.
test next-start {the restart lands on the zero of the error line} -body {
    lmap start {0.40 0.30} {trim::next_start $start [expr {1.05 * ($start - 0.35)}] 1.05}
} -match close -result {0.35 0.35}

test next-start-bad {a slope of zero or below, text} -body {
    list [catch {trim::next_start 0.4 0.01 0}] [catch {trim::next_start 0.4 0.01 -1}] [catch {trim::next_start 0.4 e 1}]
} -result {1 1 1}

test updated-slope {a secant in either order, a small move, a slope out of range} -body {
    list [trim::updated_slope 1 0.30 -0.0525 0.40 0.0525 1e-3] [trim::updated_slope 1 0.40 0.0525 0.30 -0.0525 1e-3] \
        [trim::updated_slope 1.1 0.3000 0 0.3005 0.0001 1e-3] [trim::updated_slope 1.1 0.30 0 0.31 0.03 1e-3] \
        [trim::updated_slope 1.1 0.30 0 0.31 -0.01 1e-3]
} -match close -result {1.05 1.05 1.1 1.1 1.1}

test accepted-cases {settled, safe on either side, unsafe on either side, common mode off} -body {
    list [trim::accepted 0.1e-3 0 0 0.2e-3 2e-3] [trim::accepted -0.1e-3 0 1 0.2e-3 2e-3] \
        [trim::accepted -1e-3 0 1 0.2e-3 2e-3] [trim::accepted 1e-3 0 0 0.2e-3 2e-3] \
        [trim::accepted 1e-3 0 1 0.2e-3 2e-3] [trim::accepted -1e-3 0 0 0.2e-3 2e-3] \
        [trim::accepted 0 3e-3 0 0.2e-3 2e-3] [trim::accepted -1e-3 -3e-3 1 0.2e-3 2e-3]
} -result {1 1 1 1 0 0 0 0}

test accepted-bad {a bad decision, a zero tolerance, text} -body {
    list [catch {trim::accepted 0 0 2 0.2e-3 2e-3}] [catch {trim::accepted 0 0 1 0 2e-3}] \
        [catch {trim::accepted x 0 1 0.2e-3 2e-3}]
} -result {1 1 1}

test threshold-estimate {no history, a bracket, one side only, in either order} -body {
    list [trim::threshold {} {}] [trim::threshold {-5e-3 -8e-3} {3e-3 9e-3}] [trim::threshold {-8e-3 -5e-3} {9e-3 3e-3}] \
        [trim::threshold {2e-3} {}] [trim::threshold {-2e-3} {}] [trim::threshold {} {-3e-3}] [trim::threshold {} {3e-3}]
} -match close -result {0 -1e-3 -1e-3 2e-3 0 -3e-3 0}

test threshold-bad {decisions out of order, text} -body {
    list [catch {trim::threshold {4e-3} {3e-3}}] [catch {trim::threshold {a} {}}]
} -result {1 1}

test start-shift {towards the threshold from either side, none near it} -body {
    list [trim::start_shift 30e-3 0 4e-3] [trim::start_shift -30e-3 0 4e-3] [trim::start_shift 5e-3 0 4e-3] \
        [trim::start_shift -5e-3 -2e-3 4e-3] [trim::start_shift 12e-3 2e-3 4e-3]
} -match close -result {-4e-3 4e-3 0 0 -4e-3}

test start-shift-bad {a negative margin, text} -body {
    list [catch {trim::start_shift 0 0 -1e-3}] [catch {trim::start_shift x 0 1e-3}]
} -result {1 1}

test interpolate-levels {inside, at a known code, beyond either end} -body {
    set levels {0 0.1 8 0.2 16 0.6}
    lmap code {4 12 0 20 31} {trim::interpolate $levels $code}
} -match close -result {0.15 0.4 0.1 0.8 1.35}

test interpolate-bad {one code, a code out of range, text} -body {
    list [catch {trim::interpolate {8 0.2} 4}] [catch {trim::interpolate {0 0.1 8 0.2} 32}] \
        [catch {trim::interpolate {0 0.1 8 z} 4}]
} -result {1 1 1}

test predicted-level {nominal alone, the seed's offset beyond its codes, the seed's own line inside} -body {
    set nominal {8 0.2 16 0.3 24 0.5}
    list [trim::predicted_level 12 {} $nominal] [trim::predicted_level 24 {16 0.35} $nominal] \
        [trim::predicted_level 8 {16 0.35} $nominal] [trim::predicted_level 12 {8 0.25 16 0.35} $nominal] \
        [trim::predicted_level 20 {8 0.25 16 0.35} $nominal] [trim::predicted_level 16 {16 0.35} $nominal]
} -match close -result {0.25 0.55 0.25 0.30 0.45 0.35}

# WORST OVER SEEDS
test farthest-orders {the value farthest from the center keeps its sign, in either order} -body {
    list [trim::farthest {49 51.5 50.2} 50] [trim::farthest {51.5 49 50.2} 50] [trim::farthest {48.1 51.8} 50] \
        [trim::farthest {51.8 48.1} 50] [trim::farthest {-0.3 2.1 -2.4} 0]
} -match close -result {51.5 51.5 48.1 48.1 -2.4}

test farthest-bad {no values, text, NaN} -body {
    list [catch {trim::farthest {} 50}] [catch {trim::farthest {49 x} 50}] [catch {trim::farthest {49 NaN} 50}]
} -result {1 1 1}

cleanupTests
