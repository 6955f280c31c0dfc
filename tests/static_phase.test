package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] .. tcl static_phase.tcl]

# Numbers agree to 1 ppm, or to 1e-21 near zero (a zeptocoulomb or zeptosecond).
customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-6 * abs($e) + 1e-21} {return 0}
    }
    return 1
}}}

# A pump pulse of 25 uA for 10 ps in each 4 ns cycle, sampled at its corners,
# and a steady leak of -1 nA.
proc pulse_train {cycles width} {
    set times {0}
    set current {-1e-9}
    for {set k 0} {$k < $cycles} {incr k} {
        set start [expr {1e-9 + $k * 4e-9}]
        lappend times $start [expr {$start + 1e-12}] [expr {$start + 1e-12 + $width}] [expr {$start + 2e-12 + $width}]
        lappend current -1e-9 [expr {25e-6 - 1e-9}] [expr {25e-6 - 1e-9}] -1e-9
    }
    lappend times [expr {$cycles * 4e-9 + 1e-9}]
    lappend current -1e-9
    return [list $times $current]
}

# CYCLE CHARGES
test charges-pulses {each cycle holds its pulse and its share of the leak} -body {
    lassign [pulse_train 3 10e-12] times current
    static_phase::cycle_charges $times $current {0.5e-9 4.5e-9 8.5e-9 12.5e-9}
} -match near -result {2.71e-16 2.71e-16 2.71e-16}

test charges-unequal {a wider second pulse shows in the second cycle only} -body {
    set times {0 1e-9 1.001e-9 1.011e-9 1.012e-9 5e-9 5.001e-9 5.021e-9 5.022e-9 9e-9}
    set current {0 0 1e-6 1e-6 0 0 1e-6 1e-6 0 0}
    static_phase::cycle_charges $times $current {0.5e-9 4.5e-9 8.5e-9}
} -match near -result {1.1e-17 2.1e-17}

test charges-bad-input {boundaries out of order, outside the run, too few, or text} -body {
    lassign [pulse_train 2 10e-12] times current
    lmap boundaries {{4.5e-9 0.5e-9} {0.5e-9 20e-9} {1e-9} {0.5e-9 x}} {
        catch {static_phase::cycle_charges $times $current $boundaries}
    }
} -result {1 1 1 1}

# FITS
test least-squares-line {a line through three exact points} -body {
    set fit [static_phase::least_squares {{1 -8e-12} {1 0} {1 8e-12}} {-1.9e-16 1e-17 2.1e-16}]
    concat [dict get $fit coefficients] [dict get $fit residual]
} -match near -result {1e-17 25e-6 0}

test least-squares-residual {one point off the line shows as the residual} -body {
    set fit [static_phase::least_squares {{1 0} {1 1} {1 2} {1 3}} {0 1 2 4}]
    concat [dict get $fit coefficients] [dict get $fit residual]
} -match near -result {-0.2 1.3 0.4}

test least-squares-three {charge, vf - vdac and decision are separated} -body {
    # q0 = 2e-18, C = 10 fF, decision kick 5e-19 for d = +1 and -5e-19 for d = -1
    set inputs {0.012 0.006 0.003 -0.003 -0.006 -0.012}
    set rows {}
    set values {}
    foreach x $inputs {
        set d [expr {$x > 0 ? 1 : -1}]
        lappend rows [list 1.0 $x $d]
        lappend values [expr {2e-18 + 10e-15 * $x + 5e-19 * $d}]
    }
    dict get [static_phase::least_squares $rows $values] coefficients
} -match near -result {2e-18 10e-15 5e-19}

test least-squares-singular {a regressor that never moves fails} -body {
    static_phase::least_squares {{1 0.5} {1 0.5} {1 0.5}} {1 2 3}
} -returnCodes error -match glob -result {*do not fix*}

test least-squares-bad-input {too few rows, ragged rows, text, NaN, unequal counts} -body {
    lmap case {
        {{{1 0} {1 1}} {0 1}}
        {{{1 0} {1} {1 2}} {0 1 2}}
        {{{1 0} {1 x} {1 2}} {0 1 2}}
        {{{1 0} {1 1} {1 2}} {0 NaN 2}}
        {{{1 0} {1 1} {1 2}} {0 1}}
    } {catch {static_phase::least_squares {*}$case}}
} -result {1 1 1 1 1}

# THRESHOLD
test threshold-known {decisions change between -1 and -3 mV} -body {
    dict get [static_phase::threshold {0.009 0.003 -0.003 0.006 -0.001 -0.006} {1 1 0 1 1 0}] threshold
} -match near -result -0.002

test threshold-sign {swapping the decisions fails rather than moving the threshold} -body {
    static_phase::threshold {0.009 0.003 -0.003 -0.009} {0 0 1 1}
} -returnCodes error -match glob -result {*do not rise once*}

test threshold-outside {every decision the same means the threshold is out of range} -body {
    list [catch {static_phase::threshold {0.009 0.003 -0.003} {1 1 1}} message] $message
} -result {1 {every decision is 111: the threshold lies outside the inputs}}

test threshold-bad-input {a decision of 2, unequal counts, text, one input} -body {
    lmap case {
        {{0.1 -0.1} {1 2}}
        {{0.1 -0.1 0} {1 0}}
        {{0.1 x} {1 0}}
        {{0.1} {1}}
    } {catch {static_phase::threshold {*}$case}}
} -result {1 1 1 1}

# ZERO-CHARGE SKEW
test zero-skew-known {0.1 fC taken each cycle is returned by fb 4 ps late at 25 uA} -body {
    static_phase::zero_skew {-8e-12 0 8e-12} {-2e-16 0 2e-16} -1e-16
} -match near -result 4e-12

test zero-skew-broken {the crossing uses the segment around it, not a line through all} -body {
    # 10 uA per second of skew below zero, 30 uA above, 0.05 fC at zero skew
    list [static_phase::zero_skew {6e-12 -6e-12 0 -12e-12 12e-12} {2.3e-16 -1e-17 5e-17 -7e-17 4.1e-16} 0] \
        [static_phase::zero_skew {6e-12 -6e-12 0 -12e-12 12e-12} {2.3e-16 -1e-17 5e-17 -7e-17 4.1e-16} -1.4e-16]
} -match near -result {-5e-12 3e-12}

test zero-skew-outside {a level beyond the measured charges fails} -body {
    static_phase::zero_skew {-8e-12 0 8e-12} {-2e-16 0 2e-16} 3e-16
} -returnCodes error -match glob -result {*outside the measured skews*}

test zero-skew-bad {a falling curve, a repeated skew, unequal lists, text} -body {
    lmap case {
        {{-8e-12 0 8e-12} {2e-16 0 -2e-16} 0}
        {{-8e-12 0 0} {-2e-16 0 1e-17} 0}
        {{-8e-12 0} {-2e-16 0 2e-16} 0}
        {{-8e-12 x 8e-12} {-2e-16 0 2e-16} 0}
    } {catch {static_phase::zero_skew {*}$case}}
} -result {1 1 1 1}

# WINDOW GATE
test window-gate-known {two spans give two trapezoids with their ramps} -body {
    static_phase::window_gate {10e-12 20e-12 50e-12 60e-12} 2e-12
} -match near -result {0 0 8e-12 0 10e-12 1 20e-12 1 22e-12 0 48e-12 0 50e-12 1 60e-12 1 62e-12 0}

test window-gate-order {spans given late first come out in time order} -body {
    static_phase::window_gate {50e-12 60e-12 10e-12 20e-12} 2e-12
} -match near -result {0 0 8e-12 0 10e-12 1 20e-12 1 22e-12 0 48e-12 0 50e-12 1 60e-12 1 62e-12 0}

test window-gate-merge {spans closer than two ramps merge, and a span inside another adds nothing} -body {
    static_phase::window_gate {10e-12 20e-12 23e-12 30e-12 12e-12 15e-12} 2e-12
} -match near -result {0 0 8e-12 0 10e-12 1 30e-12 1 32e-12 0}

test window-gate-bad {an odd count, a reversed span, a ramp of zero, text, a start before the run} -body {
    lmap case {
        {{10e-12 20e-12 30e-12} 2e-12}
        {{20e-12 10e-12} 2e-12}
        {{10e-12 20e-12} 0}
        {{10e-12 x} 2e-12}
        {{1e-12 20e-12} 2e-12}
    } {catch {static_phase::window_gate {*}$case}}
} -result {1 1 1 1 1}

# WORST SEED
test worst-seed-orders {the largest size wins whichever seed comes first} -body {
    list [static_phase::worst_seed {1 3.5 2 -7.25 3 6}] [static_phase::worst_seed {3 6 2 -7.25 1 3.5}] \
        [static_phase::worst_seed {1 -2 2 9}] [static_phase::worst_seed {1 9 2 -2}]
} -result {{2 -7.25} {2 -7.25} {2 9} {1 9}}

test worst-seed-bad {no seeds, a missing value, or text} -body {
    list [catch {static_phase::worst_seed {}}] [catch {static_phase::worst_seed {1 2 3}}] \
        [catch {static_phase::worst_seed {1 x}}]
} -result {1 1 1}

# LOCK CODE
test lock-code-known {3.5 GHz lies 0.6 of the way from code 0 to code 512} -body {
    static_phase::lock_code {0 512 1023} {3.2 3.7 4.0} 3.5
} -match near -result 307.2

test lock-code-upper {the upper half of the band uses its own slope} -body {
    static_phase::lock_code {0 512 1023} {2.6 2.9 3.3} 3.0
} -match near -result 639.75

test lock-code-bad {a target outside the band, a falling band, unequal lists, text} -body {
    lmap case {
        {{0 512 1023} {3.2 3.7 4.0} 4.1}
        {{0 512 1023} {3.2 3.1 4.0} 3.5}
        {{0 512} {3.2 3.7 4.0} 3.5}
        {{0 512 1023} {3.2 x 4.0} 3.5}
    } {catch {static_phase::lock_code {*}$case}}
} -result {1 1 1 1}

# PUMP SETTING
# The mixed table holds 0 1 2 3 3 2 1 0 for N = 12, 3 0 0 0 0 0 0 1 for N = 14
# and 2 2 2 2 2 2 2 1 for N = 16.
set mixed_settings {0 1 2 3 3 2 1 0 3 0 0 0 0 0 0 1 2 2 2 2 2 2 2 1}

test pump-setting-known {mode and band pick their own entry} -body {
    lmap case {{3.0e9 3} {3.0e9 4} {3.5e9 0} {3.5e9 7} {4.0e9 7} {4.0e9 0}} {
        static_phase::pump_setting $::mixed_settings [lindex $case 0] 250e6 [lindex $case 1]
    }
} -result {3 3 3 1 1 2}

test pump-setting-bad {a frequency off the modes, a band of 8, a short table, a setting of 4, text} -body {
    set long [lreplace $::mixed_settings 5 5 4]
    list [catch {static_phase::pump_setting $::mixed_settings 3.3e9 250e6 3}] \
        [catch {static_phase::pump_setting $::mixed_settings 3.5e9 250e6 8}] \
        [catch {static_phase::pump_setting [lrange $::mixed_settings 1 end] 3.5e9 250e6 3}] \
        [catch {static_phase::pump_setting $long 3.0e9 250e6 0}] \
        [catch {static_phase::pump_setting $::mixed_settings x 250e6 3}]
} -result {1 1 1 1 1}

# ONE SEED
# Pump: 25 uA per second of skew and 0.05 fC at zero skew. Comparator: 2 aC of
# its own, 10 fF times vf - vdac and 0.5 aC by decision, threshold at -3 mV.
# Other taps: -0.025 fC a cycle. Zero net charge then needs
# 25e-6 * skew + 5e-17 + (2e-18 + 10e-15 * -0.003) - 2.5e-17 = 0, so skew = +0.12 ps,
# and the comparator's share is 0.028 fC / 25 uA = 1.12 ps.
proc synthetic_cycles {{decision_sign 1}} {
    set lists [dict create skew {} pump {} comparator {} other {} charge_input {} decision_input {} decision {}]
    set skews {-8e-12 6e-12 -4e-12 8e-12 0 -6e-12 4e-12 -2e-12 2e-12}
    set inputs {0.015 0.009 0.004 0.001 -0.0025 -0.0035 -0.005 -0.009 -0.015}
    set k 0
    foreach x $inputs {
        set skew [lindex $skews $k]
        set d [expr {$x > -0.003 ? 1 : 0}]
        if {$decision_sign < 0} {set d [expr {1 - $d}]}
        dict lappend lists skew $skew
        dict lappend lists pump [expr {5e-17 + 25e-6 * $skew}]
        dict lappend lists charge_input [expr {$x + 0.0005}]
        dict lappend lists decision_input $x
        dict lappend lists decision $d
        dict lappend lists comparator [expr {2e-18 + 10e-15 * ($x + 0.0005) + 5e-19 * (2 * $d - 1)}]
        dict lappend lists other -2.5e-17
        incr k
    }
    return $lists
}

test seed-known {error, shares and offset of a synthetic seed} -body {
    set figures [static_phase::seed_figures [synthetic_cycles]]
    lmap name {error pump_zero comparator_share other_share offset comparator_per_volt} {dict get $figures $name}
} -match near -result {1.2e-13 -2e-12 1.12e-12 1e-12 -0.003 10e-15}

test seed-swapped-decisions {decisions that fall with the input fail} -body {
    static_phase::seed_figures [synthetic_cycles -1]
} -returnCodes error -match glob -result {*do not rise once*}

test seed-bad-input {a missing list or a short list fails} -body {
    set lists [synthetic_cycles]
    list [catch {static_phase::seed_figures [dict remove $lists pump]}] \
        [catch {static_phase::seed_figures [dict set lists other {1e-18}]}]
} -result {1 1}

cleanupTests
