package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl comparator.tcl]

# HELPERS
# Numbers agree to 1 ppm, or to 1e-24 near zero.
customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-6 * abs($e) + 1e-24} {return 0}
    }
    return 1
}}}

proc case_file {name} {
    return [file join $::here cases $name]
}

# A search run sampled every 5 ps: clk falls through half the supply at each
# scheduled time, q follows the decisions 40 ps later, the input difference
# is held over each cycle and 10 nA flows into inp throughout. q ramps over
# 20 ps, so it crosses half the supply 40 ps after the clk edge.
proc search_table {schedule inputs decisions} {
    set times {}
    set clk {}
    set q {}
    set inp {}
    set inn {}
    set kick {}
    set falls [lmap entry $schedule {lindex $entry 0}]
    set stop [expr {[lindex $falls end] + 1e-9}]
    for {set k 0} {$k * 5e-12 <= $stop + 1e-15} {incr k} {
        set t [expr {$k * 5e-12}]
        set level 0.0
        foreach fall $falls {
            set rise [expr {$fall - 2e-9}]
            if {$t >= $rise - 10e-12 && $t <= $fall + 10e-12} {
                set level [expr {0.7 * min(1.0, ($t - $rise + 10e-12) / 20e-12, ($fall + 10e-12 - $t) / 20e-12)}]
            }
        }
        set state 0.0
        set difference [lindex $inputs 0]
        foreach fall $falls decision $decisions input $inputs next [lrange $inputs 1 end] {
            set moved [expr {max(0.0, min(1.0, ($t - $fall - 30e-12) / 20e-12))}]
            set state [expr {$state + ($decision - $state) * $moved}]
            if {$t >= $fall + 0.5e-9 && $next ne ""} {set difference $next}
        }
        lappend times $t
        lappend clk $level
        lappend q [expr {0.7 * $state}]
        lappend inp [expr {0.3 + $difference}]
        lappend inn 0.3
        lappend kick 1e-8
    }
    return [dict create time $times v(clk) $clk v(q) $q v(inp) $inp v(inn) $inn i(vkick) $kick]
}

# ARITHMETIC
test lsb-span {one LSB is the span over 1023 codes} -body {
    comparator::lsb 0.196 0.424
} -match near -result 0.000222873900293

test lsb-bad-input {a reversed span, equal ends and text fail} -body {
    list [catch {comparator::lsb 0.424 0.196}] [catch {comparator::lsb 0.3 0.3}] [catch {comparator::lsb 0.1 high}]
} -result {1 1 1}

test steps-halving {steps halve down to the last one asked for} -body {
    comparator::steps 0.25 0.015625 0.5
} -match near -result {0.25 0.125 0.0625 0.03125 0.015625}

test steps-slower {a ratio of 0.6 gives more steps and stops at or below the last} -body {
    comparator::steps 1 0.3 0.6
} -match near -result {1 0.6 0.36 0.216}

test steps-bad-input {ratios outside 0.5 to 1, negative steps and text fail} -body {
    list [catch {comparator::steps 1 0.1 0.4}] [catch {comparator::steps 1 0.1 1}] \
        [catch {comparator::steps -1 0.1 0.5}] [catch {comparator::steps 1 x 0.5}]
} -result {1 1 1 1}

test schedule-times {a settling decision at 3 ns, then one a period, ending with half the last step} -body {
    concat {*}[comparator::schedule {2e-4 1e-4}]
} -match near -result {3e-09 0 1 7e-09 0.0002 0 1.1e-08 0.0001 0 1.5e-08 5e-05 0}

test schedule-empty {a search without steps fails} -body {
    comparator::schedule {}
} -returnCodes error -match glob -result {*one step or more}

test bracket-known {the offset lies between the highest 0 and the lowest 1} -body {
    set b [comparator::offset_bracket {0 -2e-4 -1e-4 -1.5e-4} {1 0 1 0}]
    list [dict get $b low] [dict get $b high] [dict get $b offset] [dict get $b width]
} -match near -result {-1.5e-4 -1e-4 -1.25e-4 0.5e-4}

test bracket-order {the same decisions in another order give the same bracket} -body {
    set b [comparator::offset_bracket {-1.5e-4 -1e-4 -2e-4 0} {0 1 0 1}]
    list [dict get $b offset] [dict get $b width]
} -match near -result {-1.25e-4 0.5e-4}

test bracket-sign {a positive offset comes out positive} -body {
    dict get [comparator::offset_bracket {0 2e-4 1e-4} {0 1 0}] offset
} -match near -result 1.5e-4

foreach {name inputs decisions pattern} {
    inverted {0 1e-4} {1 0} {*decided 0*lies above one decided 1*}
    all-zero {0 1e-4} {0 0} {*above the searched range}
    all-one {0 1e-4} {1 1} {*below the searched range}
    not-binary {0 1e-4} {0 2} {*neither 0 nor 1}
    lengths {0 1e-4 2e-4} {0 1} {*3 inputs but 2 decisions}
    text {0 x} {0 1} {*not a finite number}
} {
    test bracket-$name "a bracket from $name decisions fails" -body [list comparator::offset_bracket $inputs $decisions] \
        -returnCodes error -match glob -result $pattern
}

# The exact weight of white noise from 1 kHz to 100 GHz, sampled 2 ns apart:
# the interval minus the sines at both ends, 1e11 to 1 ppm.
test cds-white {white noise counts once over the band} -body {
    comparator::cds_power {1e3 1e9 1e11} {1e-6 1e-6 1e-6} 2e-9
} -match near -result 0.1

test cds-flicker {noise below 1 MHz keeps 26 ppm of its power} -body {
    comparator::cds_power {1e3 1e4 1e5 1e6} {1e-6 1e-6 1e-6 1e-6} 2e-9
} -match near -result 2.6318737e-11

test cds-interval {the sample interval sets the notch: 1 GHz at 1 ns counts nothing, at 0.5 ns twice} -body {
    list [expr {[comparator::cds_power {0.999e9 1.001e9} {1 1} 1e-9] / 2e6}] \
        [expr {[comparator::cds_power {0.999e9 1.001e9} {1 1} 0.5e-9] / 2e6}]
} -match near -result {6.5797224e-6 1.9999984}

test cds-bad-input {decreasing frequency, negative density, unequal lengths and bad interval fail} -body {
    list [catch {comparator::cds_power {1e6 1e3} {1 1} 2e-9}] [catch {comparator::cds_power {1e3 1e6} {1 -1} 2e-9}] \
        [catch {comparator::cds_power {1e3 1e6} {1} 2e-9}] [catch {comparator::cds_power {1e3 1e6} {1 1} 0}] \
        [catch {comparator::cds_power {1e3 nan} {1 1} 2e-9}]
} -result {1 1 1 1 1}

test near-value {the nearest point on a log scale is taken} -body {
    comparator::value_near {1e6 1e7 1e8} {1 2 3} 1.2e7
} -result 2

test near-value-missing {a frequency far from every point fails} -body {
    comparator::value_near {1e6 1e8} {1 3} 1e7
} -returnCodes error -match glob -result {*no spectrum point near*}

test code-levels-round-trip {levels of a code decode back to the code} -body {
    lmap code {0 1 31 32 329 512 1023} {measure::code_from_lines [comparator::code_levels $code]}
} -result {0 1 31 32 329 512 1023}

test code-levels-top {code 1023 sets every row, seven columns and every lsb line} -body {
    comparator::code_levels 1023
} -result {1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1}

test code-levels-bad {codes outside 0 to 1023 fail} -body {
    list [catch {comparator::code_levels 1024}] [catch {comparator::code_levels -1}] [catch {comparator::code_levels 1.5}]
} -result {1 1 1}

# DECISIONS FROM A SEARCH RUN
test decisions-known {inputs, decisions, delays and charge of a synthetic search} -body {
    set schedule [comparator::schedule {2e-4 1e-4 5e-5}]
    set inputs {0 1e-4 -1e-4 -5e-5 -2e-5}
    set found [comparator::decisions [search_table $schedule $inputs {0 1 0 0 1}] $schedule 0.7]
    list [lmap d $found {format %.3g [dict get $d input]}] [lmap d $found {dict get $d decision}] \
        [lmap d $found {if {[dict get $d delay] eq ""} {string cat none} else {format %.3g [dict get $d delay]}}] \
        [lmap d [lrange $found 1 end] {format %.4g [dict get $d charge]}] [lmap d $found {format %.4g [dict get $d fall]}] \
        [lmap d $found {dict get $d settle}]
} -result {{0 0.0001 -0.0001 -5e-05 -2e-05} {0 1 0 0 1} {none 4e-11 4e-11 none 4e-11} {4e-17 4e-17 4e-17 4e-17} {3e-09 7e-09 1.1e-08 1.5e-08 1.9e-08} {1 0 0 0 0}}

test decisions-first-charge {the first decision has no cycle before it, so no charge} -body {
    set schedule [comparator::schedule {2e-4}]
    dict get [lindex [comparator::decisions [search_table $schedule {0 1e-4 0} {0 1 0}] $schedule 0.7] 0] charge
} -result {}

test decisions-missing-edge {a run whose clk never falls fails} -body {
    set schedule [comparator::schedule {2e-4}]
    set table [search_table $schedule {0 1e-4 0} {0 1 0}]
    dict set table v(clk) [lrepeat [llength [dict get $table time]] 0.0]
    comparator::decisions $table $schedule 0.7
} -returnCodes error -match glob -result {no falling clk edge*}

test search-result-known {offset from the bracket and charge from the last three cycles, without the settling decision} -body {
    set schedule [comparator::schedule {2e-4 1e-4 5e-5}]
    set found [comparator::decisions [search_table $schedule {5e-4 1e-4 -1e-4 -5e-5 -2e-5} {0 1 0 0 1}] $schedule 0.7]
    set result [comparator::search_result $found]
    list [dict get $result offset] [dict get $result width] [dict get $result charge]
} -match near -result {-3.5e-5 3e-5 4e-17}

test search-result-short {a search with two cycles of charge fails} -body {
    set schedule [comparator::schedule {2e-4}]
    comparator::search_result [comparator::decisions [search_table $schedule {0 1e-4 -1e-4} {0 1 0}] $schedule 0.7]
} -returnCodes error -match glob -result {*fewer than three cycles*}

# NOISE
test noise-parts-known {input-referred powers from known spectra and gains, each pair by its own gain} -body {
    set parts [comparator::noise_parts [case_file comparator_noise]]
    lmap key {gain capacitance amplify store1 store2 store3 store4} {dict get $parts $key}
} -match near -result {100 6e-15 1e-5 4e-3 4e-5 0 0}

test noise-parts-missing {a folder without the noise tables fails} -body {
    comparator::noise_parts [case_file no_such_folder]
} -returnCodes error -match glob -result {no table *}

set cell [join {
    ".subckt comparator inp inn clk az_en pd ib q vdd vss"
    "N1 drain1_plus gate1_plus tail1 vss nmos_slvt l=20n nfin=4"
    "N2 drain1_minus gate1_minus tail1 vss nmos_slvt l=20n nfin=4"
    "N3 drain2_plus gate2_plus tail2 vss nmos_slvt l=20n nfin=4"
    "N4 drain2_minus gate2_minus tail2 vss nmos_slvt l=20n nfin=4"
    "N5 drain3_plus gate3_plus tail3 vss nmos_slvt l=20n nfin=4"
    "N6 drain3_minus gate3_minus tail3 vss nmos_slvt l=20n nfin=4"
    "N7 drain4_plus gate4_plus tail4 vss nmos_slvt l=20n nfin=4"
    "N8 drain4_minus gate4_minus tail4 vss nmos_slvt l=20n nfin=4"
    "N9 out_plus latch_plus latch_tail vss nmos_lvt l=20n nfin=4"
    "N10 out_minus latch_minus latch_tail vss nmos_lvt l=20n nfin=4"
    "R1 vb vss 40k"
    ".ends comparator"
} \n]

test noise-cell-holds {every floating node gets a noiseless hold and the probes are added} -body {
    set text [comparator::noise_cell "* header\n$cell\n"]
    list [regexp -line {^\.subckt comparator_noise inp inn} $text] [regexp -all -line {^Rhold_\S+ \S+ (vb|vdd) 100meg noisy=0$} $text] \
        [regexp -line {^Bstore1 store1 vss V = \{v\(drain1_plus\) - v\(drain1_minus\) \+ v\(gate2_plus\) - v\(gate2_minus\)\}$} $text] \
        [regexp -line {^\.ends comparator_noise$} $text]
} -result {1 10 1 1}

test noise-cell-missing-node {a cell without one of the named nodes fails} -body {
    comparator::noise_cell [string map {gate4_minus other} $cell]
} -returnCodes error -match glob -result {*has no node gate4_minus}

test noise-cell-missing {a netlist without the comparator fails} -body {
    comparator::noise_cell ".subckt bias a b\n.ends bias"
} -returnCodes error -match glob -result {*no comparator subcircuit}

# DAC END POINTS
test vdac-read {printed end points are read by code} -body {
    comparator::read_vdac [case_file comparator_vdac.txt] {0 329 1023}
} -result {0 1.960930814840e-01 329 2.730247755521e-01 1023 4.241718706152e-01}

test vdac-missing {a code that was not printed fails} -body {
    comparator::read_vdac [case_file comparator_vdac_missing.txt] {0 329 1023}
} -returnCodes error -match glob -result {no printed value of vdac_329}

# BREAKPOINT WINDOWS
test edge-windows-known {windows open at the shortest delay and close at the longest} -body {
    concat {*}[comparator::edge_windows {1e-9} {3e-9} 10e-12 40e-12]
} -match near -result {1e-9 1.19e-9 10e-12 3e-9 3.1e-9 2e-12 3.1e-9 3.34e-9 10e-12}

test edge-windows-count {a window after every rise and two after every fall} -body {
    llength [comparator::edge_windows {1e-9 5e-9} {3e-9 7e-9 11e-9} 0 0]
} -result 8

test edge-windows-delays {the shortest delay above the longest fails, in either place} -body {
    list [catch {comparator::edge_windows {1e-9} {3e-9} 40e-12 10e-12} message] $message \
        [catch {comparator::edge_windows {1e-9} {3e-9} 10e-12 40e-12}]
} -result {1 {the shortest clock delay 40e-12 exceeds the longest 10e-12} 0}

test edge-windows-bad-input {a clock edge that is not a number fails} -body {
    comparator::edge_windows {1e-9} {3e-9 late} 0 40e-12
} -returnCodes error -match glob -result {*'late', which is not a finite number}

test breakpoints-known {overlapping windows merge onto one sorted grid} -body {
    comparator::breakpoints {{5e-12 30e-12 10e-12} {0 10e-12 2e-12}} 1e-9
} -match near -result {0 2e-12 4e-12 5e-12 6e-12 8e-12 15e-12 25e-12}

test breakpoints-coarse {a window no finer than the step cap is left out} -body {
    comparator::breakpoints {{0 10e-12 2e-12} {5e-12 30e-12 10e-12}} 1e-9 10e-12
} -match near -result {0 2e-12 4e-12 6e-12 8e-12}

test breakpoints-stop {no breakpoint at or after the stop time, none below zero} -body {
    comparator::breakpoints {{-4e-12 10e-12 2e-12}} 5e-12
} -match near -result {0 2e-12 4e-12}

test breakpoints-bad-window {a window of two numbers, a zero spacing and text fail} -body {
    list [catch {comparator::breakpoints {{0 10e-12}} 1e-9} first] $first \
        [catch {comparator::breakpoints {{0 10e-12 0}} 1e-9} second] $second \
        [catch {comparator::breakpoints {{0 soon 2e-12}} 1e-9}]
} -result {1 {a window needs a start, an end and a spacing: 0 10e-12} 1 {a window spacing of 0} 1}

cleanupTests
