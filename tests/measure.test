package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]

# HELPERS
# Numbers agree to 1 ppm, or to 1 fs near zero.
customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-6 * abs($e) + 1e-15} {return 0}
    }
    return 1
}}}

proc ps {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

proc indices {count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {lappend result $k}
    return $result
}

proc clock_edges {period count {offset 0}} {
    lmap k [indices $count] {expr {$offset + $k * $period}}
}

# Trapezoid clock sampled at its corners, 0 to 0.7 V, with 20 ps edges.
proc square_wave {period high count} {
    set times {}
    set values {}
    foreach start [clock_edges $period $count] {
        lappend times $start [expr {$start + 20e-12}] [expr {$start + $high}] [expr {$start + $high + 20e-12}]
        lappend values 0 0.7 0.7 0
    }
    return [list $times $values]
}

proc pairs {ref_edges errors} {
    lmap ref $ref_edges error $errors {list $ref $error}
}

# EDGES
test edges-interpolate {crossing is interpolated between samples} -body {
    measure::edges {0 1 2} {0 0.2 1.0} 0.6 rise
} -match near -result 1.5

test edges-directions {rising and falling crossings of a triangle} -body {
    concat [measure::edges {0 1 2 3 4} {0 1 0 1 0} 0.5 rise] [measure::edges {0 1 2 3 4} {0 1 0 1 0} 0.5 fall]
} -match near -result {0.5 2.5 1.5 3.5}

test edges-hysteresis {a glitch near the level counts only without hysteresis} -body {
    set times {0 1 2 3 4 5 6}
    set values {0 1 0.45 0.55 1 0 1}
    concat [measure::edges $times $values 0.5 rise] [measure::edges $times $values 0.5 rise 0.1]
} -match near -result {0.5 2.5 5.5 0.5 5.5}

test edges-bad-input {unequal lengths, text, reversed time, one sample, bad direction, NaN, Inf} -body {
    lmap arguments {
        {{0 1 2} {0 1} 0.5 rise} {{0 1 2} {0 x 1} 0.5 rise} {{0 2 1} {0 1 0} 0.5 rise}
        {{0} {0} 0.5 rise} {{0 1} {0 1} 0.5 up} {{0 1} {0 NaN} 0.5 rise} {{0 1} {0 Inf} 0.5 rise}
    } {catch {measure::edges {*}$arguments}}
} -result {1 1 1 1 1 1 1}

test sample-levels {levels of a ramp and a time outside it} -body {
    set levels [measure::sample_levels {0 1e-9 2e-9} {0 0.7 0} {0.2e-9 0.8e-9 1.7e-9 2e-9} 0.35]
    list $levels [catch {measure::sample_levels {0 1e-9} {0 0.7} {1.5e-9} 0.35}]
} -result {{0 1 0 0} 1}

# FREQUENCY AND DUTY
test frequency-3g5 {a sampled 3.5 GHz clock reads 3.5 GHz} -body {
    lassign [square_wave [expr {1 / 3.5e9}] 0.14e-9 40] times values
    measure::frequency [measure::edges $times $values 0.35 rise]
} -match near -result 3.5e9

test frequency-short {one edge is not a frequency} -body {
    measure::frequency {1e-9}
} -returnCodes error -match glob -result {*fewer than 2}

test duty-40 {a 40 % square wave reads 40 and swapped edges do not} -body {
    lassign [square_wave 1e-9 0.4e-9 20] times values
    set rising [measure::edges $times $values 0.35 rise]
    set falling [measure::edges $times $values 0.35 fall]
    list [measure::duty $rising $falling] [measure::duty $falling $rising]
} -match near -result {40 60}

test duty-cycles {every cycle is divided by its own period} -body {
    measure::duty {0 1 3} {0.5 1.5 3.5}
} -match near -result 37.5

test duty-not-alternating {a doubled or missing falling edge fails} -body {
    lmap falling {
        {0.4 0.6 1.4 2.4} {0.4 0.6 2.4} {0.4 1.4 2.4 2.6} {-0.8 -0.6 0.4 1.4 2.4} {0.4 2.4} {}
    } {catch {measure::duty {0 1 2 3} $falling}}
} -result {1 1 1 1 1 1}

# PHASE ERROR
set ref_edges [clock_edges 4e-9 41 10e-9]

test phase-late {fb 10 ps late reads +10 ps} -body {
    set errors [measure::phase_errors $ref_edges [clock_edges 4e-9 41 10.01e-9]]
    list [llength $errors] [ps [measure::static_phase_error $errors]]
} -result {41 10.00}

test phase-ramp {a ramp from -20 to +20 ps reads every value} -body {
    set fb_edges [lmap ref $ref_edges k [indices 41] {expr {$ref + ($k - 20) * 1e-12}}]
    lmap pair [measure::phase_errors $ref_edges $fb_edges] {ps [lindex $pair 1]}
} -result [lmap k [indices 41] {format %.2f [expr {$k - 20}]}]

test phase-skip-ends {ref edges outside the fb edges are skipped} -body {
    set errors [measure::phase_errors $ref_edges [lrange [clock_edges 4e-9 41 9.995e-9] 3 end-2]]
    list [llength $errors] [lindex $errors 0 0] [ps [lindex $errors 0 1]]
} -match near -result {36 22e-9 -5}

test phase-slip {a missing fb edge fails} -body {
    measure::phase_errors $ref_edges [lreplace [clock_edges 4e-9 41 10e-9] 20 20]
} -returnCodes error -match glob -result {*cycle slip*}

test phase-garbled {a bad pair fails the static error} -body {
    measure::static_phase_error {{0 1e-12} {4e-9}}
} -returnCodes error -match glob -result {*not a pair*}

# JITTER
set period [expr {1 / 3.5e9}]

test tie-decay {a decaying TIE of 20 ps reads in full} -body {
    set edges [lmap k [indices 100] {expr {$k * $period + 20e-12 * exp(-$k / 10.0)}}]
    ps [measure::dj_pp $edges $period]
} -result 20.00

test tie-wrong-period {a 0.1 % period error shows as a drift} -body {
    ps [measure::dj_pp [clock_edges $period 64] [expr {1.001 * $period}]]
} -result 18.00

test tie-missing-edge {one missing edge does not shift the rest} -body {
    set edges [clock_edges $period 11]
    lset edges 2 [expr {[lindex $edges 2] + 11e-12}]
    lmap value [measure::tie [lreplace $edges 5 5] $period] {ps $value}
} -result {-1.10 -1.10 9.90 -1.10 -1.10 -1.10 -1.10 -1.10 -1.10 -1.10}

test tie-double-edge {two edges in one ideal cycle fail} -body {
    measure::tie [list 0 $period [expr {1.1 * $period}]] $period
} -returnCodes error -match glob -result {*two edges*}

# SMALL HELPERS
test worst-abs-order {the larger magnitude wins in either order} -body {
    lmap values {{3 -7} {-7 3} {7 -3} {-3 7}} {measure::worst_abs $values}
} -result {-7 -7 7 7}

test helpers-values {peak-to-peak and mean} -body {
    list [measure::peak_to_peak {1 5 -2}] [measure::mean {1 2 6}]
} -match near -result {7 3}

test helpers-empty {empty input fails} -body {
    lmap name {mean peak_to_peak worst_abs} {catch {measure::$name {}}}
} -result {1 1 1}

# DAC CODE
foreach {code lines} {
    0    {1 0 0 0  0 0 0 0 0 0 0 0  0 0 0 0 0}
    1    {1 0 0 0  0 0 0 0 0 0 0 0  1 0 0 0 0}
    31   {1 0 0 0  0 0 0 0 0 0 0 0  1 1 1 1 1}
    32   {1 0 0 0  1 0 0 0 0 0 0 0  0 0 0 0 0}
    511  {1 1 0 0  1 1 1 1 1 1 1 0  1 1 1 1 1}
    512  {1 1 1 0  0 0 0 0 0 0 0 0  0 0 0 0 0}
    1023 {1 1 1 1  1 1 1 1 1 1 1 0  1 1 1 1 1}
} {
    test code-$code "lines of code $code" -body [list measure::code_from_lines $lines] -result $code
}

test code-broken {broken thermometers, row0 low, col7 high and a short list fail} -body {
    lmap lines {
        {1 0 1 0  0 0 0 0 0 0 0 0  0 0 0 0 0} {1 0 0 0  1 0 1 0 0 0 0 0  0 0 0 0 0}
        {0 0 0 0  0 0 0 0 0 0 0 0  0 0 0 0 0} {1 1 1 1  1 1 1 1 1 1 1 1  0 0 0 0 0}
        {1 0 0 0  0 0 0 0 0 0 0 0  0 0 0 2 0} {1 0 0 0  0 0 0 0 0 0 0 0  0 0 0 0}
        {1 {} 00 0  0 0 0 0 0 0 0 0  0 0 0 0 0}
    } {catch {measure::code_from_lines $lines}}
} -result {1 1 1 1 1 1 1}

# LOCK
set settled [pairs [clock_edges 4e-9 40] [lrepeat 10 -3e-12 5e-12 0 2e-12]]
set codes [lrepeat 10 511 512 513 512]

test lock-settled {a settled run is locked at any code} -body {
    list [measure::locked $settled $codes 32 10e-12 2] [measure::locked $settled [lrepeat 40 700] 32 10e-12 2] \
        [measure::locked $settled [lreplace $codes end-5 end-5 514] 32 10e-12 2]
} -result {1 1 1}

test lock-outliers {an error of 11 ps or a code 3 LSB off inside the window} -body {
    list [measure::locked [lreplace $settled end-5 end-5 {0 11e-12}] $codes 32 10e-12 2] \
        [measure::locked [lreplace $settled end-5 end-5 {0 -11e-12}] $codes 32 10e-12 2] \
        [measure::locked $settled [lreplace $codes end-5 end-5 515] 32 10e-12 2] \
        [measure::locked [lreplace $settled 0 0 {0 11e-12}] $codes 32 10e-12 2]
} -result {0 0 0 1}

test lock-short {fewer values than the window fail} -body {
    measure::locked [lrange $settled 0 30] [lrange $codes 0 30] 32 10e-12 2
} -returnCodes error -match glob -result {*fewer than 32}

cleanupTests
