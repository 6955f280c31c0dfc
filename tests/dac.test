package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl dac.tcl]

# HELPERS
# Numbers agree to 1 ppm, or to 1e-15 near zero.
customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-6 * abs($e) + 1e-15} {return 0}
    }
    return 1
}}}

proc read_case {name} {
    return [spice::read_file [file join $::here cases $name]]
}

# CODE LINES
test dac-levels-known {rows, columns and binary bits of four codes} -body {
    lmap code {0 32 287 1023} {join [dac::levels $code] {}}
} -result {10000000000000000 10001000000000000 11000000000011111 11111111111011111}

test dac-levels-inverse {every code comes back from its lines} -body {
    set wrong {}
    for {set code 0} {$code < 1024} {incr code} {
        if {[measure::code_from_lines [dac::levels $code]] != $code} {lappend wrong $code}
    }
    set wrong
} -result {}

test dac-levels-bad {out of range, fractional or text codes fail} -body {
    lmap code {-1 1024 1.5 x {}} {catch {dac::levels $code}}
} -result {1 1 1 1 1}

# STAIRCASE
test dac-staircase-known {each line ramps at the start of the dwell where it changes} -body {
    concat {*}[dac::staircase {{0 1} {1 1} {1 0}} 1e-9 1e-11 0.7]
} -match near -result {0 0 1e-9 0 1.01e-9 0.7 0 0.7 2e-9 0.7 2.01e-9 0}

test dac-staircase-steady {a line that never changes keeps one point} -body {
    set points [dac::staircase {{1} {1} {1}} 2e-9 2e-11 0.7]
    list [llength $points] {*}[lindex $points 0]
} -match near -result {1 0 0.7}

test dac-staircase-bad {no state, ragged or non-binary states, and an edge no shorter than the dwell fail} -body {
    list [catch {dac::staircase {} 1e-9 1e-11 0.7}] [catch {dac::staircase {{0 1} {1}} 1e-9 1e-11 0.7}] \
        [catch {dac::staircase {{0 2}} 1e-9 1e-11 0.7}] [catch {dac::staircase {{0 1}} 1e-9 1e-9 0.7}] \
        [catch {dac::staircase {{0 1}} 1e-9 x 0.7}]
} -result {1 1 1 1 1}

test dac-dwell-ends-known {values at the end of each dwell, interpolated} -body {
    dac::dwell_ends {0 1 2 3 4 5 6} {0 10 20 30 40 50 60} 3 2
} -match near -result {20 40 60}

test dac-dwell-ends-rounding {the last end may lie a rounding error past the last sample} -body {
    dac::dwell_ends {0 2e-9 4e-9 6e-9} {1 2 3 4} 3 2e-9
} -match near -result {2 3 4}

test dac-dwell-ends-short {a waveform that stops before the last dwell ends fails} -body {
    list [catch {dac::dwell_ends {0 1 2 3 4} {0 1 2 3 4} 3 2}] [catch {dac::dwell_ends {0 1 2} {0 1 2} 0 1}] \
        [catch {dac::dwell_ends {0 1 2} {0 x 2} 1 1}]
} -result {1 1 1}

# CARRIES
test dac-carry-codes {64 codes, both sides of each carry, in order} -body {
    set codes [dac::carry_codes]
    list [llength $codes] [lrange $codes 0 4] [lrange $codes end-2 end]
} -result {64 {0 31 32 63 64} {991 992 1023}}

test dac-carry-values {the first values go to the carry codes in order, a further value is ignored} -body {
    set values [dac::carry_values [concat [lmap k [lrange [dac::carry_codes] 0 end] {expr {$k * 2}}] 99]]
    list [dict size $values] [dict get $values 31] [dict get $values 32] [dict get $values 1023]
} -result {64 62 64 2046}

test dac-carry-dnl {a carry that steps 1.5 LSB reads +0.5, one that steps 0.5 LSB reads -0.5} -body {
    set ideal [lmap code [dac::carry_codes] {expr {0.2 + 0.001 * $code}}]
    set high [lmap code [dac::carry_codes] value $ideal {expr {$code >= 512 ? $value + 0.0005 : $value}}]
    set low [lmap code [dac::carry_codes] value $ideal {expr {$code >= 512 ? $value - 0.0005 : $value}}]
    list [lindex [measure::lsb_and_dnl [dac::carry_values $high] 1023 32] 1] \
        [lindex [measure::lsb_and_dnl [dac::carry_values $low] 1023 32] 1]
} -match near -result [list [expr {0.0015 * 1023 / 1.0235 - 1}] [expr {0.0005 * 1023 / 1.0225 - 1}]]

test dac-carry-values-short {fewer values than carry codes fail} -body {
    catch {dac::carry_values {1 2 3}}
} -result 1

# OPERATING POINT REUSE
test dac-nodeset-known {node lines of wrnodev become nodeset lines, comments are dropped} -body {
    dac::nodeset_lines [read_case wrnodev_nodes.txt]
} -result {.nodeset v(vdd)=0.7
.nodeset v(row3)=-0.00357366
.nodeset v(xdrive_row0.an)=1.03048e-05
.nodeset v(xdac.xbinary.out)=0.412518}

test dac-nodeset-bad {a garbled line, a file with no node and a NaN fail} -body {
    lmap name {wrnodev_garbled.txt wrnodev_empty.txt wrnodev_nan.txt} {catch {dac::nodeset_lines [read_case $name]}}
} -result {1 1 1}

# STANDBY FIGURES
test dac-worst-deviation-both-orders {the largest move from the start value keeps its sign} -body {
    list [dac::worst_deviation {0 1 2 3 4} {1 2 -2 3 1} 0 4] [dac::worst_deviation {0 1 2 3 4} {1 0 4 -1 1} 0 4]
} -match near -result {-3 3}

test dac-worst-deviation-window {samples outside the window do not count, and the start is interpolated} -body {
    dac::worst_deviation {0 1 2 3 4} {9 0 1 2 -9} 0.5 3
} -match near -result {-4.5}

test dac-settling-after-known {settling toward the value at stop, from a start between samples} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
    set values {5 5 5 3 1.5 0.7 0.3 0.1 0.05 0 0 0 0 0 0 0 0 0 0 0 0}
    list [dac::settling_after $times $values 2.5 20 0.2] [dac::settling_after $times $values 2.5 20 1]
} -match near -result {3.5 1.5}

test dac-settling-after-unsettled {a waveform still moving at stop fails} -body {
    catch {dac::settling_after {0 1 2 3 4 5 6 7 8 9 10 11 12 13} {0 1 2 3 4 5 6 7 8 9 10 11 12 13} 0 13 0.5}
} -result 1

test dac-change-pct {a rise and a fall of the same size, zero and text fail} -body {
    list [dac::change_pct 10 11] [dac::change_pct 10 9] [catch {dac::change_pct 0 1}] [catch {dac::change_pct 10 x}]
} -match near -result {10 -10 1 1}

cleanupTests
