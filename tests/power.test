package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl power.tcl]

# HELPERS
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

proc lines_matching {text pattern} {
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

# SPLIT TOP
test power-split-top-known {the logic moves to its own supply port and the top is renamed} -body {
    split [string trim [power::split_top [read_case power_top.spice]]] \n
} -result {{.subckt giga_retain_split ref iref rst_n clk_out vdd vdd_interface vss} {xlogic ref rst_n q1 q2 fb row0 row1 lsb4 div_rst vdd_interface vss logic} {xcore ref iref row0 row1 lsb4 div_rst q1 q2 fb clk_out vdd vss pll_core} {Cw_row0 row0 vss {wire_cap}} {.ends giga_retain_split}}

test power-split-top-bad {a top without the logic instance, or with other ports, fails} -body {
    list [catch {power::split_top [read_case power_top_no_logic.spice]}] \
        [catch {power::split_top [string map {"clk_out vdd vss" "clk_out vdd vss extra"} [read_case power_top.spice]]}] \
        [catch {power::split_top ""}]
} -result {1 1 1}

# DECK PATCH
test power-patch-deck-known {supplies, drivers, plusargs, saved vectors and the top} -body {
    set text [power::patch_deck [read_case power_deck.cir] ".subckt giga_retain_split a\n.ends giga_retain_split\n" {+standby=7 +wake=0}]
    list [lines_matching $text {^\.model giga_logic}] [lines_matching $text {^xpll }] \
        [lines_matching $text {^x\S+_driver }] [lines_matching $text {^V(dd|core|interface|bench) }] \
        [lines_matching $text {^\.save }] [lines_matching $text {^wrdata }] \
        [lsearch [split $text \n] {.subckt giga_retain_split a}] [lsearch [split $text \n] {.include /spice/giga_retain.spice}]
} -result [list \
    [list {.model giga_logic d_cosim simulation="ivlng" sim_args=["/build/cosim/logic.vvp" "+band=4" "+start=2" "+standby=7" "+wake=0"] delay=1p}] \
    [list {xpll ref iref rst_n clk_out vdd_core vdd_interface 0 giga_retain_split}] \
    [list {xref_driver 0 vdd_bench ref_source ref BUFx2_ASAP7_75t_R} {xreset_driver 0 vdd_bench reset_source rst_n BUFx2_ASAP7_75t_R}] \
    [list {Vdd vdd 0 {vdd}} {Vcore vdd vdd_core 0} {Vinterface vdd vdd_interface 0} {Vbench vdd vdd_bench 0}] \
    [list {.save v(ref) v(xpll.xcore.fb) i(vcore) i(vinterface) i(vbench) v(xpll.sleep) v(xpll.xlogic.sleep_bridge)}] \
    [list {wrdata /run/entry.txt v(ref) v(xpll.xcore.fb) i(vcore) i(vinterface) i(vbench) v(xpll.sleep) v(xpll.xlogic.sleep_bridge)}] \
    4 3]

test power-patch-deck-bad {a deck without wrdata, with another top, or with a line twice fails} -body {
    set deck [read_case power_deck.cir]
    list [catch {power::patch_deck [read_case power_deck_no_wrdata.cir] "" {}}] \
        [catch {power::patch_deck [read_case power_deck_other_top.cir] "" {}}] \
        [catch {power::patch_deck "$deck\nVdd vdd 0 {vdd}" "" {}}] \
        [catch {power::patch_deck [string map {"xreset_driver" "xother_driver"} $deck] "" {}}]
} -result {1 1 1 1}

test power-patch-deck-literal {an ampersand or backslash in inserted text is kept as it is} -body {
    set text [power::patch_deck [read_case power_deck.cir] "* a & b \\ c\n" {+x=a&b}]
    list [lines_matching $text {^\* a }] [regexp {"\+x=a&b"\]} $text]
} -result {{{* a & b \ c}} 1}

# AVERAGES
test power-cycle-mean-known {mean over two whole cycles of a current that doubles each cycle} -body {
    set times {0 1 2 3 4 5 6 7 8}
    set values {1 1 2 2 4 4 8 8 8}
    list [power::cycle_mean $times $values {0 2 4 6 8} 1 2] [power::cycle_mean $times $values {0 2 4 6 8} 0 1]
} -match near -result {3.75 1.25}

test power-cycle-mean-bad {too few edges, a bad index or count, and text fail} -body {
    set times {0 1 2 3 4}
    set values {1 1 1 1 1}
    list [catch {power::cycle_mean $times $values {0 2 4} 1 2}] [catch {power::cycle_mean $times $values {0 2 4} -1 1}] \
        [catch {power::cycle_mean $times $values {0 2 4} 0 0}] [catch {power::cycle_mean $times {1 x 1 1 1} {0 2 4} 0 1}]
} -result {1 1 1 1}

test power-edge-after {the first edge at or after a time, and none after the last} -body {
    list [power::edge_after {1 3 5 7} 3] [power::edge_after {1 3 5 7} 3.5] [power::edge_after {1 3 5 7} 0] \
        [catch {power::edge_after {1 3 5 7} 8}] [catch {power::edge_after {1 x 5} 2}]
} -result {1 2 0 1 1}


cleanupTests
