package require Tcl 8.6

namespace eval power {
    variable supplies {core interface bench}
}

proc power::fail {message} {
    return -code error -level 2 $message
}

# TOP LEVEL WITH ITS OWN SUPPLIES
# The giga_retain top with the logic's kit buffers on a supply port of their
# own (vdd_interface), so that a deck can read the core and the interface apart.
proc power::split_top {text} {
    set text [regsub -all {\n\+\s*} $text " "]
    if {[regsub -all -line {^\.subckt giga_retain (ref iref rst_n clk_out) vdd vss\s*$} $text \
             {.subckt giga_retain_split \1 vdd vdd_interface vss} text] != 1} {
        fail "no .subckt line of giga_retain with its ports ref iref rst_n clk_out vdd vss"
    }
    if {[regsub -all -line {^(xlogic .*) vdd vss logic\s*$} $text {\1 vdd_interface vss logic} text] != 1} {
        fail "no xlogic instance that ends in vdd vss logic"
    }
    if {[regsub -all -line {^\.ends giga_retain\s*$} $text {.ends giga_retain_split} text] != 1} {
        fail "no .ends line of giga_retain"
    }
    return $text
}

# Text for the replacement of regsub, where & and \ stand for the match.
proc power::literal {text} {
    return [string map {\\ \\\\ & \\&} $text]
}

# Changes to a deck of tcl/loopdeck.tcl: the split top with a zero-volt source
# on each supply, the bench's own drivers on a third, the plusargs added to the
# logic's, and the supply currents and the sleep line saved. Every line that is
# changed must occur exactly once.
proc power::patch_deck {text top plusargs} {
    variable supplies
    set count [regsub -all -line {^(\.model giga_logic d_cosim .*sim_args=\[.*)\](.*)$} $text \
                   "\\1 [literal [join [lmap argument $plusargs {string cat \" $argument \"}] { }]]\]\\2" text]
    if {$count != 1} {fail "the deck has $count d_cosim models of giga_logic, not one"}

    set count [regsub -all -line {^xpll ref iref rst_n clk_out vdd 0 giga_retain\s*$} $text \
                   "xpll ref iref rst_n clk_out vdd_core vdd_interface 0 giga_retain_split" text]
    if {$count != 1} {fail "the deck has $count instances of the giga_retain top, not one"}

    foreach driver {xref_driver xreset_driver} {
        set count [regsub -all -line "^($driver 0) vdd (.*)\$" $text {\1 vdd_bench \2} text]
        if {$count != 1} {fail "the deck has $count lines of $driver, not one"}
    }

    set vectors [concat [lmap supply $supplies {string cat i(v $supply )}] v(xpll.sleep) v(xpll.xlogic.sleep_bridge)]
    set count [regsub -all -line {^(\.save .*)$} $text "\\1 [literal [join $vectors]]" text]
    if {$count != 1} {fail "the deck has $count .save lines, not one"}
    set count [regsub -all -line {^(wrdata .*)$} $text "\\1 [literal [join $vectors]]" text]
    if {$count != 1} {fail "the deck has $count wrdata lines, not one"}

    set sources [lmap supply $supplies {string cat "V$supply vdd vdd_$supply 0"}]
    set count [regsub -all -line {^(Vdd vdd 0 .*)$} $text "\\1\n[literal [join $sources \n]]" text]
    if {$count != 1} {fail "the deck has $count Vdd lines, not one"}

    set count [regsub -all -line {^(\.include .*/giga_retain\.spice)$} $text "\\1\n[literal [string trimright $top]]" text]
    if {$count != 1} {fail "the deck includes giga_retain.spice $count times, not once"}
    return $text
}

# AVERAGES
# Mean of a waveform over whole reference cycles, from the edge at index first
# for count cycles.
proc power::cycle_mean {times values edges first count} {
    if {![string is integer -strict $first] || $first < 0} {fail "first edge must be an index, not '$first'"}
    if {![string is integer -strict $count] || $count < 1} {fail "cycle count must be a positive integer, not '$count'"}
    set last [expr {$first + $count}]
    if {$last >= [llength $edges]} {fail "edge $last is past the [llength $edges] edges"}
    return [measure::average_between $times $values [lindex $edges $first] [lindex $edges $last]]
}

# Index of the first edge at or after t.
proc power::edge_after {edges t} {
    measure::check_numbers [concat $edges [list $t]] "edges and time"
    set index 0
    foreach edge $edges {
        if {$edge >= $t} {return $index}
        incr index
    }
    fail "no edge after $t"
}
