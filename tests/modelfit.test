package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl modelfit.tcl]
source [file join $here .. tcl modelrun.tcl]

# HELPERS
# Numbers agree to 1 ppm, or to 1e-30 near zero.
customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-6 * abs($e) + 1e-30} {return 0}
    }
    return 1
}}}

proc case_text {name} {
    return [spice::read_file [file join $::here cases $name]]
}

set corner {res_scale 1.15 cap_scale 0.85 wire_cap 0.15e-15}
set pi [expr {acos(-1)}]

# NETLIST VALUES
test number-suffixes {scale suffixes, units after them and plain numbers} -body {
    lmap text {5.4k 36p 10meg 10MEG 1m 2.5 0.37pF 1e-3u 40K .5n 3mil} {modelfit::spice_number $text}
} -match near -result {5400 3.6e-11 1e7 1e7 1e-3 2.5 3.7e-13 1e-9 40000 5e-10 7.62e-5}

test number-bad {text that is no number fails} -body {
    lmap text {k5 {} 1..2 -} {catch {modelfit::spice_number $text}}
} -result {1 1 1 1}

test evaluate-scaled {a braced product with a corner scale} -body {
    list [modelfit::evaluate {{5.4k*res_scale}} $corner] [modelfit::evaluate {'36p*cap_scale'} $corner] \
        [modelfit::evaluate {{(1k+2k)/3}} $corner] [modelfit::evaluate 0.37p $corner]
} -match near -result {6210 3.06e-11 1000 3.7e-13}

test evaluate-bad {unknown names, commands and empty values fail} -body {
    lmap text {{{5.4k*r_scale}} {{5.4k;exit}} {{}} {{[exit]}} {{5.4k**}}} {catch {modelfit::evaluate $text $::corner}}
} -result {1 1 1 1 1}

# FILTER
test filter-good {R, C1 with its wire load and C2, at the corner's scales} -body {
    set values [modelfit::filter_values [case_text filter_good.spice] loop_filter $corner]
    list [dict get $values r] [dict get $values c1] [dict get $values c2]
} -match near -result {6210 3.060015e-11 3.145e-13}

test filter-parallel {parallel resistors and split capacitors add, whatever the node order} -body {
    set values [modelfit::filter_values [case_text filter_parallel.spice] loop_filter $corner]
    list [dict get $values r] [dict get $values c1] [dict get $values c2]
} -match near -result {5400 3.6e-11 3.7e-13}

test filter-swapped {C1 and C2 exchanged in the cell come out exchanged} -body {
    set text [string map {36p 0.37p 0.37p 36p} [case_text filter_good.spice]]
    set values [modelfit::filter_values $text loop_filter {res_scale 1 cap_scale 1 wire_cap 0.1e-15}]
    list [dict get $values c1] [dict get $values c2]
} -match near -result {3.701e-13 3.6e-11}

foreach {name file pattern} {
    extra-device  filter_extra_device.spice  {*neither a resistor nor a capacitor*}
    two-inner     filter_two_inner.spice     {*2 inner nodes*}
    no-c2         filter_no_c2.spice         {*lacks C1 or C2*}
    grounded-r    filter_grounded_r.spice    {*does not run from vf*}
} {
    test filter-$name "a filter cell with a fault fails ($name)" \
        -body [list modelfit::filter_values [case_text $file] loop_filter $corner] \
        -returnCodes error -match glob -result $pattern
}

test filter-missing {a netlist without the cell fails} -body {
    modelfit::filter_values [case_text detector.spice] loop_filter $corner
} -returnCodes error -match glob -result {*no subcircuit loop_filter*}

test node-tau {the detector's R times C, transistors skipped} -body {
    modelfit::node_tau [case_text detector.spice] duty_detector detp $corner
} -match near -result {1.955e-8}

test node-tau-missing {a node without a resistor fails} -body {
    modelfit::node_tau [case_text detector.spice] duty_detector direct $corner
} -returnCodes error -match glob -result {*no resistor or no capacitor*}

# LINES AND INTERPOLATION
test line-fit {an exact line and a noisy one} -body {
    concat [modelfit::line_fit {0 1 2 3} {1 4 7 10}] [modelfit::line_fit {-1 1 -1 1} {0 2 -2 0}]
} -match near -result {3 1 1 0}

test line-fit-bad {one point, equal x, unequal lengths, text} -body {
    lmap arguments {{{1} {1}} {{1 1} {2 3}} {{1 2} {1}} {{1 x} {1 2}}} {catch {modelfit::line_fit {*}$arguments}}
} -result {1 1 1 1}

test interpolate-inside-and-beyond {inside, at a knot and one interval beyond each end} -body {
    lmap x {1.5 1 2.5 -0.5} {modelfit::interpolate {0 1 2} {0 10 30} $x}
} -match near -result {20 10 40 -5}

test interpolate-bad {too far out, decreasing x, text} -body {
    list [catch {modelfit::interpolate {0 1 2} {0 10 30} 3.5}] [catch {modelfit::interpolate {0 2 1} {0 1 2} 0.5}] \
        [catch {modelfit::interpolate {0 1} {0 y} 0.5}]
} -result {1 1 1}

# NOISE SPECTRA
proc decades {} {
    return {1e3 1e4 1e5 1e6 1e7 1e8 1e9}
}

test noise-fit-both {white and flicker parts are found} -body {
    modelfit::noise_fit [decades] [lmap f [decades] {expr {1e-20 + 1e-14 / $f}}]
} -match near -result {1e-20 1e-14}

test noise-fit-white {a flat spectrum has no flicker part} -body {
    modelfit::noise_fit [decades] [lmap f [decades] {expr {2e-20}}]
} -match near -result {2e-20 0}

test noise-fit-flicker {a 1/f spectrum has no white part} -body {
    modelfit::noise_fit [decades] [lmap f [decades] {expr {5e-14 / $f}}]
} -match near -result {0 5e-14}

test noise-fit-band {points outside the band do not pull the white level} -body {
    modelfit::noise_fit [decades] [lmap f [decades] {expr {$f > 5e8 ? 1e-22 : 2e-20}}] {1e4 1e8}
} -match near -result {2e-20 0}

test noise-fit-band-rolloff {the same roll-off fitted over every point lowers the white level} -body {
    expr {[lindex [modelfit::noise_fit [decades] [lmap f [decades] {expr {$f > 5e8 ? 1e-22 : 2e-20}}]] 0] < 1.9e-20}
} -result 1

test noise-fit-band-short {a band that keeps fewer than three points fails} -body {
    modelfit::noise_fit [decades] [lmap f [decades] {expr {2e-20}}] {1e4 1e5}
} -returnCodes error -result {a noise fit needs three points or more of frequency and density}

test noise-fit-bad {too few points, a zero density, text} -body {
    list [catch {modelfit::noise_fit {1 2} {1 1}}] [catch {modelfit::noise_fit {1 2 3} {1 0 1}}] \
        [catch {modelfit::noise_fit {1 2 3} {1 nan 1}}]
} -result {1 1 1}

# CYCLE AVERAGES
test cycle-mean {a constant, a sine, and the same samples out of order} -body {
    set phases {0 0.125 0.25 0.375 0.5 0.625 0.75 0.875}
    set sine [lmap x $phases {expr {sin(2 * $::pi * $x)}}]
    set squared [lmap x $phases {expr {sin(2 * $::pi * $x) ** 2}}]
    list [modelfit::cycle_mean {0.1 0.6} {2 2}] [expr {abs([modelfit::cycle_mean $phases $sine]) < 1e-12}] \
        [modelfit::cycle_mean $phases $squared] [modelfit::cycle_mean [lreverse $phases] [lreverse $squared]]
} -match near -result {2 1 0.5 0.5}

test cycle-mean-uneven {samples at uneven phases weigh by the span they cover} -body {
    modelfit::cycle_mean {0 0.25} {0 1}
} -match near -result {0.5}

test cycle-mean-bad {a phase of one cycle, a repeated phase, one sample} -body {
    list [catch {modelfit::cycle_mean {0 1.0} {1 1}}] [catch {modelfit::cycle_mean {0.2 0.2 0.5} {1 1 1}}] \
        [catch {modelfit::cycle_mean {0.2} {1}}]
} -result {1 1 1}

test cycle-value {periodic interpolation across the end of the cycle} -body {
    lmap x {0.75 0.25 0.9} {modelfit::cycle_value {0 0.5} {0 1} $x}
} -match near -result {0.5 0.5 0.2}

# IMPULSE SENSITIVITY
# Rising crossings every period from zero and falling ones half a period
# later, with each kick moving every later crossing by its shift.
proc kicked_crossings {period count kicks} {
    set rising {}
    set falling {}
    for {set j 0} {$j < $count} {incr j} {
        foreach list {rising falling} offset {0 0.5} {
            set t [expr {($j + $offset) * $period}]
            set moved $t
            foreach kick $kicks {
                lassign $kick time shift
                if {$t > $time} {set moved [expr {$moved + $shift}]}
            }
            lappend $list $moved
        }
    }
    return [list $rising $falling]
}

test isf-known-shifts {phase, shift and sensitivity of two kicks of either sign} -body {
    set period 250e-12
    set kicks [list [list [expr {4.1 * $period}] 1e-12] [list [expr {8.2 * $period}] -0.5e-12]]
    set crossings [kicked_crossings $period 14 $kicks]
    set result [modelfit::impulse_sensitivity $crossings [list 0 [expr {3.6 * $period}]] \
                    [lmap kick $kicks {list [lindex $kick 0] 0.1e-15}]]
    set values {}
    foreach item $result {
        lappend values [dict get $item phase] [dict get $item shift] [dict get $item sensitivity]
    }
    set values
} -match near -result [list 0.1 1e-12 [expr {-2 * $pi * 1e-12 / 250e-12 / 0.1e-15}] \
                           [expr {0.2 - 1e-12 / 250e-12}] -0.5e-12 [expr {2 * $pi * 0.5e-12 / 250e-12 / 0.1e-15}]]

test isf-charge-scales {twice the charge for the same shift halves the sensitivity} -body {
    set period 250e-12
    set crossings [kicked_crossings $period 10 [list [list [expr {4.3 * $period}] 0.6e-12]]]
    set one [modelfit::impulse_sensitivity $crossings {0 1e-9} [list [list [expr {4.3 * $period}] 0.1e-15]]]
    set two [modelfit::impulse_sensitivity $crossings {0 1e-9} [list [list [expr {4.3 * $period}] 0.2e-15]]]
    expr {[dict get [lindex $one 0] sensitivity] / [dict get [lindex $two 0] sensitivity]}
} -match near -result 2

test isf-kick-in-clean-window {a kick inside the clean window fails} -body {
    set crossings [kicked_crossings 250e-12 10 {}]
    modelfit::impulse_sensitivity $crossings {0 1e-9} {{0.5e-9 1e-16}}
} -returnCodes error -match glob -result {*inside the clean window*}

test isf-short-window {a clean window with one crossing of a kind fails} -body {
    set crossings [kicked_crossings 250e-12 10 {}]
    modelfit::impulse_sensitivity $crossings {0 0.2e-9} {{1.5e-9 1e-16}}
} -returnCodes error -match glob -result {*fewer than two crossings*}

test isf-garbled {crossings out of order fail} -body {
    modelfit::impulse_sensitivity {{0 2.5e-10 2.0e-10 7.5e-10 1e-9 1.25e-9}} {0 0.6e-9} {{0.9e-9 1e-16}}
} -returnCodes error -match glob -result {*does not increase*}

# PHASE NOISE
test ring-noise-constant {constant sensitivity and noise} -body {
    set sensitivity [lmap x {0 0.25 0.5 0.75} {dict create phase $x sensitivity 2e14}]
    set noise [lmap x {0.1 0.6} {dict create phase $x white 1e-22 flicker 1e-16}]
    set result [modelfit::ring_phase_noise $sensitivity $noise 8]
    list [dict get $result white] [dict get $result flicker]
} -match near -result [list [expr {8 * 4e28 * 1e-22 / (4 * $pi ** 2)}] [expr {8 * 4e28 * 1e-16 / (4 * $pi ** 2)}]]

test ring-noise-modulated {flicker counts through the cycle mean of h sqrt(k), white through h^2 w} -body {
    set phases {}
    for {set j 0} {$j < 64} {incr j} {lappend phases [expr {$j / 64.0}]}
    set sensitivity [lmap x $phases {dict create phase $x sensitivity [expr {sin(2 * $::pi * $x)}]}]
    set noise [lmap x $phases {dict create phase $x white 1.0 flicker [expr {(1 + sin(2 * $::pi * $x)) ** 2}]}]
    set result [modelfit::ring_phase_noise $sensitivity $noise 1]
    list [expr {[dict get $result white] * 4 * $::pi ** 2}] [expr {[dict get $result flicker] * 4 * $::pi ** 2}]
} -match near -result {0.5 0.25}

test ring-noise-negative {a negative density fails} -body {
    modelfit::ring_phase_noise [list [dict create phase 0 sensitivity 1] [dict create phase 0.5 sensitivity 1]] \
        [list [dict create phase 0 white -1 flicker 0] [dict create phase 0.5 white 1 flicker 0]] 8
} -returnCodes error -match glob -result {*negative*}

# COMPARATOR
test threshold-both-orders {the midpoint of the last 0 and the first 1, in either order} -body {
    set pairs {{-1e-3 0} {1e-3 1} {0.2e-3 0} {0.3e-3 1} {-0.5e-3 0} {8e-3 1}}
    concat [modelfit::threshold $pairs] [modelfit::threshold [lreverse $pairs]]
} -match near -result {0.25e-3 0.05e-3 0.25e-3 0.05e-3}

test threshold-bad {overlapping decisions, one answer only, a garbled decision} -body {
    list [catch {modelfit::threshold {{-1 0} {1 1} {0.5 0} {0.2 1}}}] [catch {modelfit::threshold {{-1 1} {1 1}}}] \
        [catch {modelfit::threshold {{-1 0} {1 x}}}] [catch {modelfit::threshold {{-1}}}]
} -result {1 1 1 1}

# FREQUENCY STEP
test step-delay-up {a period change from 300 to 290 ps at 3 ns, read from 2.5 ns} -body {
    set edges {}
    for {set j 0} {$j <= 10} {incr j} {lappend edges [expr {$j * 300e-12}]}
    for {set j 1} {$j <= 10} {incr j} {lappend edges [expr {3e-9 + $j * 290e-12}]}
    set result [modelfit::step_delay $edges 2.5e-9 {0 2.8e-9} {4e-9 6e-9}]
    list [dict get $result delay] [dict get $result before] [dict get $result after]
} -match near -result [list 0.4975e-9 [expr {1 / 300e-12}] [expr {1 / 290e-12}]]

test step-delay-down {a slower step is found as well} -body {
    set edges {}
    for {set j 0} {$j <= 10} {incr j} {lappend edges [expr {$j * 290e-12}]}
    for {set j 1} {$j <= 10} {incr j} {lappend edges [expr {2.9e-9 + $j * 300e-12}]}
    dict get [modelfit::step_delay $edges 2.5e-9 {0 2.7e-9} {4e-9 6e-9}] delay
} -match near -result 0.4025e-9

test step-delay-none {a frequency that never moves fails} -body {
    set edges {}
    for {set j 0} {$j <= 20} {incr j} {lappend edges [expr {$j * 300e-12}]}
    modelfit::step_delay $edges 2.5e-9 {0 2.8e-9} {4e-9 6e-9}
} -returnCodes error -match glob -result {*did not change*}

# PARAMETER FILE
proc parameter_example {} {
    set bands [lmap band {0 1} {dict create band $band f_code0_hz 2e9 f_code512_hz 2.3e9 f_code1023_hz 2.6e9}]
    return [dict create corner typical vdd_v 0.7 tref_s 4e-9 ring [dict create bands $bands] \
                dac {vdac_code0_v 0.196 vdac_code1023_v 0.425 settle_s 3.6e-10} \
                pump {icp_a {1.3e-5 2.6e-5 3.8e-5 5e-5} up_dn_mismatch -1e-5 vf_leak_a -5e-10} \
                filter {r_ohm 5400 c1_f 3.6e-11 c2_f 3.7e-13} pfd {reset_s 4.3e-11} \
                comparator {offset_v {6.25e-5} noise_v_rms 1.5e-4 decision_s 2e-9 sample_f 1.1e-14 gain 4.2} \
                hold {r_ohm 10461} delays {ref_to_dac_s 3.1e-11 dac_to_ring_s 7e-10 divider_s 4.2e-11} \
                duty [dict create duty_pct_by_trim [lrepeat 32 50.0] detector_tau_s 2e-8 detector_v_per_pct 0.014 \
                          comparator2_offset_v 6.25e-5] \
                noise [dict create ring_phase [list [dict create f_hz 3.6e9 white_rad2_hz 5.7e4 flicker_rad2_hz2 1.8e10]] \
                           dac_frequency {white_hz2_per_hz 1.7e6 flicker_hz2 6e10} \
                           pump_current {white_a2_per_hz 6.6e-23 flicker_a2 2.6e-18} reference_jitter_s 0.0]]
}

test parameter-json {the file reads back with its numbers, lists and text} -body {
    package require json
    set data [json::json2dict [modelrun::json_text [parameter_example] "scratch example"]]
    list [dict get $data generated_by] [dict get $data filter c1_f] [llength [dict get $data pump icp_a]] \
        [lindex [dict get $data ring bands] 1] [dict get $data comparator offset_v] \
        [llength [dict get $data duty duty_pct_by_trim]] [dict get [lindex [dict get $data noise ring_phase] 0] white_rad2_hz]
} -result {{scratch example} 3.6e-11 4 {band 1 f_code0_hz 2e+09 f_code512_hz 2.3e+09 f_code1023_hz 2.6e+09} 6.25e-05 32 57000}

test parameter-json-not-finite {a value that is not a finite number fails} -body {
    set parameters [parameter_example]
    dict set parameters filter r_ohm NaN
    modelrun::json_text $parameters x
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
