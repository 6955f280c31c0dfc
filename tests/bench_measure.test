package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl measure.tcl]

# HELPERS
# Numbers agree to 1 ppm, or to 1e-15 near zero.
customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-6 * abs($e) + 1e-15} {return 0}
    }
    return 1
}}}

proc case_file {name} {
    return [file join $::here cases $name]
}

proc read_case {name} {
    return [spice::read_file [case_file $name]]
}

proc steps {from to step} {
    set result {}
    for {set k 0} {$from + $k * $step <= $to + 1e-9 * $step} {incr k} {
        lappend result [expr {$from + $k * $step}]
    }
    return $result
}

# Rising ramps of the given lengths from 0 to 0.7 V, each followed by a
# 100 ps high time, a falling ramp of the given length and a 100 ps low time.
proc ramps {rises falls} {
    set times {0}
    set values {0}
    set t 0
    foreach rise $rises fall $falls {
        lappend times [set t [expr {$t + 100e-12}]] [set t [expr {$t + $rise}]]
        lappend values 0 0.7
        lappend times [set t [expr {$t + 100e-12}]] [set t [expr {$t + $fall}]]
        lappend values 0.7 0
    }
    lappend times [expr {$t + 100e-12}]
    lappend values 0
    return [list $times $values]
}

# SAMPLES AND WINDOWS
test window-inclusive {both bounds are kept and nothing outside} -body {
    measure::window {0 1 2 3 4} {10 11 12 13 14} 1 3
} -result {{1 2 3} {11 12 13}}

test window-bad-input {one sample, empty or reversed bounds, text, unequal lengths} -body {
    lmap arguments {
        {{0 1 2 3} {0 1 2 3} 1.5 2.5} {{0 1 2} {0 1 2} 2 2} {{0 1 2} {0 1 2} 2 1}
        {{0 1 2} {0 x 2} 0 2} {{0 1 2} {0 1} 0 2} {{} {} 0 1}
    } {catch {measure::window {*}$arguments}}
} -result {1 1 1 1 1 1}

test value-at-ramp {interpolation inside, at both ends and on a falling piece} -body {
    concat [lmap t {0 0.25 1 1.5 2} {measure::value_at {0 1 2} {0 4 2} $t}] [measure::value_at {0 4} {0 1} 1]
} -match near -result {0 1 4 3 2 0.25}

test value-at-bad-input {outside, unequal lengths, text, a repeated time at the bracket} -body {
    list [catch {measure::value_at {0 1 2} {0 4 2} 2.5}] [catch {measure::value_at {0 1 2} {0 4 2} -0.1}] \
        [catch {measure::value_at {0 1 2} {0 4} 0.5}] [catch {measure::value_at {0 1 2} {0 x 2} 0.5}] \
        [catch {measure::value_at {0 1 1} {0 4 2} 1}]
} -result {1 1 1 1 1}

test full-swing-levels {both rails must be passed, each alone is not enough} -body {
    lmap values {{0.05 0.65} {0.65 0.05} {0.08 0.65} {0.05 0.6}} {measure::full_swing $values 0.07 0.63}
} -result {1 1 0 0}

test full-swing-bad-input {empty and text fail} -body {
    list [catch {measure::full_swing {} 0.07 0.63}] [catch {measure::full_swing {0 high} 0.07 0.63}]
} -result {1 1}

# WINDOW MEANS
test window-mean-trapezoid {intervals are weighted by their length} -body {
    list [measure::window_mean {0 2 3} {0 0 6} 0 3] [measure::window_mean {0 1 2 3 4} {0 2 2 0 0} 0 4] \
        [measure::window_mean {0 1 2 3 4} {0 2 2 0 0} 1 3]
} -match near -result {1 1 1.5}

test window-mean-partial {intervals cut by the bounds are left out} -body {
    measure::window_mean {0 1 2 3 4} {0 2 2 0 0} 0.5 3.5
} -match near -result 1.5

test window-mean-coverage {half coverage passes at 2 of 3 and fails at 3 of 6.5} -body {
    list [measure::window_mean {0 1 2 3 4} {0 2 2 0 0} 0.5 3.5 0.5] \
        [catch {measure::window_mean {0 1 2 3 4} {0 2 2 0 0} 0.5 7 0.5}] \
        [catch {measure::window_mean {0 1 2 3 4} {0 2 2 0 0} 0.5 3.5 0.7}]
} -match near -result {1.5 1 1}

test window-mean-bad-input {no whole interval, text, NaN, reversed window, bad coverage} -body {
    lmap arguments {
        {{0 1 2} {0 1 2} 0.2 0.8} {{0 1 2} {0 y 2} 0 2} {{0 1 2} {0 NaN 2} 0 2}
        {{0 1 2} {0 1 2} 2 0} {{0 1 2} {0 1 2} 0 2 2} {{0 1 2} {0 1 2} 0 2 half}
    } {catch {measure::window_mean {*}$arguments}}
} -result {1 1 1 1 1 1}

test running-integral {trapezoid sums from zero} -body {
    measure::running_integral {0 1 3} {2 2 0}
} -match near -result {0 2 4}

test average-between-exact {bounds inside intervals are interpolated} -body {
    list [measure::average_between {0 1 2 3 4} {1 1 3 3 3} 0.5 3.5] [measure::average_between {0 1 2 3 4} {1 1 3 3 3} 0 4] \
        [measure::average_between {0 1 2 3 4} {-1 -1 -3 -3 -3} 0.5 3.5]
} -match near -result {2.3333333333 2.25 -2.3333333333}

test average-between-bad-input {a bound outside, a reversed window and text fail} -body {
    list [catch {measure::average_between {0 1 2} {1 1 1} 0.5 2.5}] [catch {measure::average_between {0 1 2} {1 1 1} 1.5 0.5}] \
        [catch {measure::average_between {0 1 2} {1 z 1} 0.5 1.5}]
} -result {1 1 1}

test charge-swing-orders {peak-to-peak of the running charge for either sign first} -body {
    list [measure::charge_swing {0 1 2 3 4 5} {0 1 0 -3 0 0} 0 5] [measure::charge_swing {0 1 2 3 4 5} {0 -1 0 3 0 0} 0 5] \
        [measure::charge_swing {0 1 2 3 4 5} {0 2 0 0 0 0} 0 5]
} -match near -result {3 3 2}

test charge-swing-window {the sum starts at the sample at or before from and stops before to} -body {
    list [measure::charge_swing {0 1 2 3 4 5} {0 1 0 -3 0 0} 1 3] [measure::charge_swing {0 1 2 3 4 5} {0 1 0 -3 0 0} 1.5 2.5]
} -match near -result {1.5 1.5}

test charge-swing-bad-input {text inside the window, a bound outside and unequal lengths fail} -body {
    list [catch {measure::charge_swing {0 1 2 3} {0 1 x 0} 0 3}] [catch {measure::charge_swing {0 1 2 3} {0 1 0 0} 0 4}] \
        [catch {measure::charge_swing {0 1 2 3} {0 1 0} 0 2}]
} -result {1 1 1}

# CROSSINGS AND COUNTS
test first-crossing-directions {rising and falling crossings are told apart} -body {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    list [measure::first_crossing $times $values 0.25 rise 0 4] [measure::first_crossing $times {0 4 0 4 0} 1 fall 0 4] \
        [measure::first_crossing $times $values 0.25 rise 1 4] [measure::first_crossing $times $values 0.75 fall 2 4]
} -match near -result {0.25 1.75 2.25 3.25}

test first-crossing-window {the search starts at the sample at or before from and ends at the last sample up to to} -body {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    list [measure::first_crossing $times $values 0.25 rise 2.5 4] [measure::first_crossing $times $values 0.25 rise 2 2.9] \
        [measure::first_crossing $times $values 0.25 fall 1 1.9]
} -result {2.25 {} {}}

test first-crossing-bad-input {numeric direction, text, start outside and an empty window fail} -body {
    list [catch {measure::first_crossing {0 1 2} {0 1 0} 0.5 1 0 2}] [catch {measure::first_crossing {0 1 2} {0 x 0} 0.5 rise 0 2}] \
        [catch {measure::first_crossing {0 1 2} {0 1 0} 0.5 rise -1 2}] [catch {measure::first_crossing {0 1 2} {0 1 0} 0.5 rise 1 1}]
} -result {1 1 1 1}

test count-between-open {edges on either bound are not counted} -body {
    list [measure::count_between {1 2 3 4} 1 4] [measure::count_between {1 2 3 4} 0.5 4.5] [measure::count_between {} 0 1]
} -result {2 4 0}

test count-between-bad-input {text and a reversed window fail} -body {
    list [catch {measure::count_between {1 two 3} 0 4}] [catch {measure::count_between {1 2 3} 4 0}]
} -result {1 1}

test edge-counts-known {counts between output edges, an edge on a bound belongs to the later period} -body {
    set input [steps 0 20 1]
    list [measure::edge_counts $input {0.5 3.5 6.5}] [measure::edge_counts $input {0.5 2.5 5.5}] [measure::edge_counts $input {1 3.5 6}]
} -result {{3 3} {2 3} {2 3}}

test division-ratio-known {ratio 3, then 6 for twice the input edges, and swapped arguments differ} -body {
    list [measure::division_ratio [steps 0 20 1] {0.5 3.5 6.5 9.5}] [measure::division_ratio [steps 0 20 0.5] {0.5 3.5 6.5 9.5}] \
        [measure::division_ratio {0.5 3.5 6.5 9.5} [steps 0 20 1]]
} -match near -result {3 6 0.2}

test division-ratio-bad-input {one output period, no input edges, reversed and text edges fail} -body {
    list [catch {measure::division_ratio [steps 0 20 1] {0.5 3.5}}] [catch {measure::division_ratio {} {0.5 3.5 6.5}}] \
        [catch {measure::division_ratio [steps 0 20 1] {0.5 6.5 3.5}}] [catch {measure::division_ratio {0 1 x} {0.5 3.5 6.5}}]
} -result {1 1 1 1}

test worst-transition-rise {10 to 90 % of the slower ramp in either order} -body {
    lassign [ramps {100e-12 200e-12} {50e-12 50e-12}] times values
    set first [measure::worst_transition $times $values 0.07 0.63 rise 0.035]
    lassign [ramps {200e-12 100e-12} {50e-12 50e-12}] times values
    list $first [measure::worst_transition $times $values 0.07 0.63 rise 0.035]
} -match near -result {160e-12 160e-12}

test worst-transition-fall {falling ramps are measured on their own} -body {
    lassign [ramps {100e-12 200e-12} {50e-12 30e-12}] times values
    measure::worst_transition $times $values 0.07 0.63 fall 0.035
} -match near -result 40e-12

test worst-transition-bad-input {no full transition, swapped levels and a bad direction fail} -body {
    list [catch {measure::worst_transition {0 1 2} {0 0.5 0.5} 0.07 0.63 rise 0}] \
        [catch {measure::worst_transition {0 1 2} {0 0.7 0} 0.63 0.07 rise 0}] \
        [catch {measure::worst_transition {0 1 2} {0 0.7 0} 0.07 0.63 up 0}]
} -result {1 1 1}

test duty-between-windows {a clock that goes from 40 to 60 % reads each in its own window} -body {
    set times {}
    set values {}
    foreach start [steps 0 9 1] {
        set high [expr {$start < 5 ? 0.4 : 0.6}]
        lappend times $start [expr {$start + 0.01}] [expr {$start + $high}] [expr {$start + $high + 0.01}]
        lappend values 0 0.7 0.7 0
    }
    list [measure::duty_between $times $values 0.35 0 4.5] [measure::duty_between $times $values 0.35 5 9.9]
} -match near -result {40 60}

test duty-between-short {one rising edge in the window fails} -body {
    measure::duty_between {0 0.01 0.4 0.41 1 1.01 1.4 1.41} {0 0.7 0.7 0 0 0.7 0.7 0} 0.35 0 0.9
} -returnCodes error -match glob -result {*fewer than two rising edges*}

# SETTLING
# A step at 10 with a time constant of 5 stays more than 0.1 away from its end
# until 10 + 5 ln 10 = 21.5, so the last sample outside is 21.
proc exponential_step {height} {
    set times [steps 0 100 1]
    set values [lmap t $times {expr {$t <= 10 ? 0.0 : $height * (1 - exp(-($t - 10) / 5.0))}}]
    return [list $times $values]
}

test settling-time-known {an exponential step up or down settles 11 after its start} -body {
    lassign [exponential_step 1.0] times up
    lassign [exponential_step -1.0] times down
    list [measure::settling_time $times $up 10 0.1 50] [measure::settling_time $times $down 10 0.1 50] \
        [measure::settling_time $times $up 10 0.2 50]
} -match near -result {11 11 8}

test settling-time-bad-input {too short a run, zero tolerance, text and a start outside fail} -body {
    lassign [exponential_step 1.0] times values
    list [catch {measure::settling_time $times $values 10 0.1 85}] [catch {measure::settling_time $times $values 10 0 50}] \
        [catch {measure::settling_time $times [lreplace $values 3 3 x] 10 0.1 50}] \
        [catch {measure::settling_time $times $values 120 0.1 50}] [catch {measure::settling_time $times $values 10 0.1 -1}]
} -result {1 1 1 1 1}

# A ramp from 0 to target between 10 and 10.25 under a triangle ripple of half
# the target with period 1, sampled every quarter. Read every eighth of a
# period, the one-period mean is last more than 10 % off the target at 11 and
# more than 20 % off at 10.875.
proc rippled_step {target} {
    set times [steps 0 20 0.25]
    set values {}
    foreach t $times k [steps 0 80 1] {
        set ripple [lindex [list 0 0.5 0 -0.5] [expr {$k % 4}]]
        lappend values [expr {($t <= 10 ? 0.0 : $target) + $ripple * $target}]
    }
    return [list $times $values]
}

test mean-settling-known {ripple is averaged out and steps of either sign settle alike} -body {
    lassign [rippled_step 2.0] times up
    lassign [rippled_step -2.0] times down
    list [measure::mean_settling $times $up 0 1 2.0 0.2 5] [measure::mean_settling $times $down 0 1 -2.0 0.2 5] \
        [measure::mean_settling $times $up 0 1 2.0 0.4 5]
} -match near -result {11 11 10.875}

test mean-settling-bad-input {unsettled at the end, never outside, zero band, text fail} -body {
    lassign [rippled_step 2.0] times values
    list [catch {measure::mean_settling $times $values 0 1 2.0 0.2 10}] \
        [catch {measure::mean_settling $times [lrepeat [llength $times] 2.0] 0 1 2.0 0.2 5}] \
        [catch {measure::mean_settling $times $values 0 1 2.0 0 5}] \
        [catch {measure::mean_settling $times [lreplace $values 5 5 -] 0 1 2.0 0.2 5}]
} -result {1 1 1 1}

# STATIC FIGURES
test slope-known {either point first gives the same slope, and its sign follows y} -body {
    list [measure::slope 1 2 3 8] [measure::slope 3 8 1 2] [measure::slope 3 2 1 8] [measure::slope 0 0 4 1]
} -match near -result {3 3 -3 0.25}

test slope-bad-input {equal x and text fail} -body {
    list [catch {measure::slope 1 2 1 8}] [catch {measure::slope 1 2 a 8}]
} -result {1 1}

test line-zero-known {the zero lies where y reaches 0 along the slope} -body {
    list [measure::line_zero 50 2 0.5] [measure::line_zero 50 -2 0.5] [measure::line_zero 0 1 4] [catch {measure::line_zero 50 2 0}]
} -match near -result {46 54 -0.25 1}

test differences-known {successive differences keep their sign} -body {
    list [measure::differences {1 4 9}] [measure::differences {9 4 1}] [catch {measure::differences {1}}] \
        [catch {measure::differences {1 q}}]
} -result {{3 5} {-5 -3} 1 1}

test band-overlap-least {the least overlap wins wherever it sits} -body {
    list [measure::band_overlap_pct {1.0 1.5 2.0} {2.0 2.6 3.0}] [measure::band_overlap_pct {1.0 1.5 2.2} {2.0 2.6 3.0}] \
        [measure::band_overlap_pct {1.0 2.5} {2.0 3.0}]
} -match near -result {50 36.363636364 -50}

test band-overlap-bad-input {swapped ends, a flat last band, one band, unequal lengths and text fail} -body {
    list [catch {measure::band_overlap_pct {2.0 3.0} {1.0 1.5}}] [catch {measure::band_overlap_pct {1.0 1.5} {2.0 1.5}}] \
        [catch {measure::band_overlap_pct {1.0} {2.0}}] [catch {measure::band_overlap_pct {1.0 1.5} {2.0 2.6 3.0}}] \
        [catch {measure::band_overlap_pct {1.0 GHz} {2.0 2.6}}]
} -result {1 1 1 1 1}

test bands-in-order-known {rising bands pass, and a swap at either end of the code range or at either end of the band list fails} -body {
    list [measure::bands_in_order {1.0 1.5 2.0} {2.0 2.6 3.0}] [measure::bands_in_order {1.5 1.0 2.0} {2.0 2.6 3.0}] \
        [measure::bands_in_order {1.0 1.5 2.0} {2.0 3.0 2.6}] [measure::bands_in_order {1.0 1.5 2.0} {2.6 2.0 3.0}] \
        [measure::bands_in_order {1.0 2.0 1.5} {2.0 2.6 3.0}] [measure::bands_in_order {1.0 1.0 2.0} {2.0 2.6 3.0}]
} -result {1 0 0 0 0 0}

test bands-in-order-bad-input {one band, unequal lengths and text fail} -body {
    list [catch {measure::bands_in_order {1.0} {2.0}}] [catch {measure::bands_in_order {1.0 1.5} {2.0 2.6 3.0}}] \
        [catch {measure::bands_in_order {1.0 GHz} {2.0 2.6}}] [catch {measure::bands_in_order {1.0 1.5} {2.0 NaN}}]
} -result {1 1 1 1}

# A curve of 10 GHz per unit of current up to 2, and 5 per unit beyond.
test frequency-at-current-known {interpolation between points, in any order of the points} -body {
    list [measure::frequency_at_current {1 2 4} {10 20 30} 1.5 0] [measure::frequency_at_current {4 1 2} {30 10 20} 3 0] \
        [measure::frequency_at_current {2 4 1} {20 30 10} 4 0] [measure::frequency_at_current {1 2 4} {10 20 30} 1 0]
} -match near -result {15 25 30 10}

test frequency-at-current-reach {the end segments extend by at most reach times the span} -body {
    list [measure::frequency_at_current {1 2 4} {10 20 30} 4.5 0.25] [measure::frequency_at_current {1 2 4} {10 20 30} 0.5 0.25] \
        [catch {measure::frequency_at_current {1 2 4} {10 20 30} 4.8 0.25}] [catch {measure::frequency_at_current {1 2 4} {10 20 30} 0.2 0.25}] \
        [catch {measure::frequency_at_current {1 2 4} {10 20 30} 4.01 0}]
} -match near -result {32.5 5 1 1 1}

test frequency-at-current-bad-curve {a falling or flat curve, a repeated current, unequal lengths, one point, text and a negative reach fail} -body {
    list [catch {measure::frequency_at_current {1 2 4} {10 30 20} 1.5 0}] [catch {measure::frequency_at_current {1 2 4} {10 20 20} 1.5 0}] \
        [catch {measure::frequency_at_current {1 2 2} {10 20 30} 1.5 0}] [catch {measure::frequency_at_current {1 2 4} {10 20} 1.5 0}] \
        [catch {measure::frequency_at_current {1} {10} 1 0}] [catch {measure::frequency_at_current {1 2 4} {10 20 30} uA 0}] \
        [catch {measure::frequency_at_current {1 2 4} {10 20 30} 1.5 -0.1}]
} -result {1 1 1 1 1 1 1}

# An ideal DAC of 1 a code, with extra steps added at chosen codes.
proc dac_values {top errors} {
    set values [dict create]
    set offset 0.0
    for {set code 0} {$code <= $top} {incr code} {
        if {[dict exists $errors $code]} {set offset [expr {$offset + [dict get $errors $code]}]}
        dict set values $code [expr {$code + $offset}]
    }
    return $values
}

test dnl-small {the larger DNL wins in either order and keeps its sign} -body {
    concat [measure::lsb_and_dnl [dac_values 7 {2 0.3 6 -0.5}] 7 2] [measure::lsb_and_dnl [dac_values 7 {2 -0.5 6 0.3}] 7 2] \
        [measure::lsb_and_dnl [dac_values 7 {2 0.6 6 -0.2}] 7 2] [measure::lsb_and_dnl [dac_values 7 {2 -0.2 6 0.6}] 7 2]
} -match near -result {0.97142857 -0.48529412 0.97142857 -0.48529412 1.05714286 0.51351351 1.05714286 0.51351351}

test dnl-full-size {half an LSB extra at code 512 of the 1023-code DAC, rising or falling} -body {
    set rising [dac_values 1023 {512 0.5}]
    set falling [dict map {code value} $rising {expr {-$value}}]
    concat [measure::lsb_and_dnl $rising 1023 32] [measure::lsb_and_dnl $falling 1023 32]
} -match near -result {1.00048876 0.49926722 -1.00048876 0.49926722}

test dnl-off-segment {a step error away from a segment boundary is not seen} -body {
    lindex [measure::lsb_and_dnl [dac_values 1023 {500 0.5}] 1023 32] 1
} -match near -result -0.00048852

test dnl-bad-input {a missing code, text, a flat DAC, a segment above the top and a list fail} -body {
    list [catch {measure::lsb_and_dnl [dict remove [dac_values 7 {}] 4] 7 2}] \
        [catch {measure::lsb_and_dnl [dict replace [dac_values 7 {}] 3 x] 7 2}] \
        [catch {measure::lsb_and_dnl [dict map {code value} [dac_values 7 {}] {expr 0}] 7 2}] \
        [catch {measure::lsb_and_dnl [dac_values 7 {}] 7 8}] [catch {measure::lsb_and_dnl {0 1 2} 7 2}]
} -result {1 1 1 1 1}

test trim-figures-known {mean step, least reach down and up, worst neutral offset} -body {
    set trim [measure::trim_figures {45 50 55} {40 45 50.5} {45.2 50.1 54.7} {50 55.6 60} 31]
    dict map {name value} $trim {format %.6f $value}
} -result {step 0.323656 down 4.200000 up 4.800000 neutral -0.300000}

test trim-figures-order {the picks do not depend on the order of the inputs} -body {
    set trim [measure::trim_figures {55 50 45} {50.5 45 40} {54.7 50.1 45.2} {60 55.6 50} 31]
    dict map {name value} $trim {format %.6f $value}
} -result {step 0.323656 down 4.200000 up 4.800000 neutral -0.300000}

test trim-figures-bad-input {unequal lists, text and no inputs fail} -body {
    list [catch {measure::trim_figures {45 50} {40 45 50} {45 50 55} {50 55 60} 31}] \
        [catch {measure::trim_figures {45} {40} {n/a} {50} 31}] [catch {measure::trim_figures {} {} {} {} 31}]
} -result {1 1 1}

# PRINTED VALUES
test printed-values {both operating-point values of the hold switch} -body {
    set text [read_case print_hold.txt]
    list [measure::printed_value $text leak] [measure::printed_value $text ron]
} -match near -result {-8.18545231596e-12 6.217888471098e+03}

test printed-values-bad {missing, printed twice, garbled or a bad name fail} -body {
    list [catch {measure::printed_value [read_case print_hold.txt] ioff}] \
        [catch {measure::printed_value [read_case print_twice.txt] ron}] \
        [catch {measure::printed_value [read_case print_garbled.txt] ron}] \
        [catch {measure::printed_value [read_case print_hold.txt] {r.n}}] \
        [catch {measure::printed_value {} leak}]
} -result {1 1 1 1 1}

# TABLE TO FIGURES
# A 2.5 GHz clock, 40 % high, whose vdac and ring current change before the
# window at 1 ns, read as the vco bench reads a point.
test vco-point {frequency, duty, swing and window means of a table} -body {
    set table [spice::read_table [case_file vco_clock.txt]]
    set times [spice::column $table time]
    lassign [measure::window $times [spice::column $table v(clock)] 1e-9 3e-9] window_times window_clock
    set rising [measure::edges $window_times $window_clock 0.35 rise 0.21]
    set falling [measure::edges $window_times $window_clock 0.35 fall 0.21]
    list [llength $rising] [measure::frequency $rising] [measure::duty $rising $falling] \
        [measure::full_swing $window_clock 0.07 0.63] [measure::window_mean $times [spice::column $table v(vdac)] 1e-9 3e-9] \
        [measure::window_mean $times [spice::column $table ring_current] 1e-9 3e-9]
} -match near -result {5 2.5e9 40 1 0.3 2e-3}

# REFERENCE ALIGNMENT
# The second fb edge is too early for a whole reference cycle after the
# earliest ref edge, so the third one is taken.
test ref-alignment {delay, start and aligned edge at a ratio of 1} -body {
    set align [measure::ref_alignment {1e-9 3e-9 9.5e-9} 10e-12 20e-12 2.4e-9 4e-9 2.5e-9 1.0]
    list [dict get $align ref_delay] [dict get $align start] [dict get $align aligned]
} -match near -result {5.47e-9 1 9.49e-9}

test ref-alignment-sign {the aligned ref edge leads its fb edge by the error} -body {
    set early [measure::ref_alignment {1e-9 3e-9 9.5e-9} 10e-12 0 2.4e-9 4e-9 2.5e-9 1.0]
    set late [measure::ref_alignment {1e-9 3e-9 9.5e-9} -10e-12 0 2.4e-9 4e-9 2.5e-9 1.0]
    list [expr {9.5e-9 - [dict get $early aligned]}] [expr {9.5e-9 - [dict get $late aligned]}]
} -match near -result {10e-12 -10e-12}

# A ring 1 % faster at the run's code than at the reset code moves every fb edge
# earlier by 1 % of the extra ref delay, and the fixed point of that is
# 9.47 - 0.01 * (delay - 2.5) with delay = aligned - 4.
test ref-alignment-ratio {the reset-code interval is corrected by the ratio} -body {
    set align [measure::ref_alignment {1e-9 3e-9 9.5e-9} 10e-12 20e-12 2.4e-9 4e-9 2.5e-9 1.01]
    list [format %.4f [expr {[dict get $align aligned] * 1e9}]] [dict get $align start] \
        [format %.4f [expr {[dict get $align ref_delay] * 1e9}]]
} -result {9.4606 1 5.4406}

test ref-alignment-bad {no late edge, garbled, unordered or too few edges fail} -body {
    list [catch {measure::ref_alignment {1e-9 3e-9} 0 0 2.4e-9 4e-9 2.5e-9 1.0}] \
        [catch {measure::ref_alignment {1e-9 x 9.5e-9} 0 0 2.4e-9 4e-9 2.5e-9 1.0}] \
        [catch {measure::ref_alignment {1e-9 9.5e-9 3e-9} 0 0 2.4e-9 4e-9 2.5e-9 1.0}] \
        [catch {measure::ref_alignment {9.5e-9} 0 0 2.4e-9 4e-9 2.5e-9 1.0}] \
        [catch {measure::ref_alignment {1e-9 3e-9 9.5e-9} 0 0 2.4e-9 0 2.5e-9 1.0}]
} -result {1 1 1 1 1}

cleanupTests
