package require Tcl 8.6

namespace eval dac {
    variable code_lines {row0 row1 row2 row3 col0 col1 col2 col3 col4 col5 col6 col7 lsb0 lsb1 lsb2 lsb3 lsb4}
}

proc dac::fail {message} {
    return -code error -level 2 $message
}

proc dac::check_numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            fail "$what holds '$value', which is not a finite number"
        }
    }
}

# CODE LINES
# Levels of row0..row3, col0..col7 and lsb0..lsb4, as the logic decodes a code.
proc dac::levels {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
        fail "a DAC code must be an integer from 0 to 1023, not '$code'"
    }
    set unary [expr {$code >> 5}]
    set rows [expr {$unary / 8}]
    set columns [expr {$unary % 8}]
    set result {}
    for {set r 0} {$r < 4} {incr r} {
        lappend result [expr {$rows >= $r}]
    }
    for {set c 0} {$c < 8} {incr c} {
        lappend result [expr {$columns > $c}]
    }
    for {set k 0} {$k < 5} {incr k} {
        lappend result [expr {($code >> $k) & 1}]
    }
    return $result
}

# CODE STAIRCASE
# A transient walks the lines through a list of states, state k from k dwell to
# (k + 1) dwell, each change a ramp of length edge at the start of its dwell.
# Returns one list of time and level points for each line, for a pwl source.
proc dac::staircase {states dwell edge high} {
    check_numbers [list $dwell $edge $high] "dwell, edge and level"
    if {$dwell <= 0 || $edge <= 0 || $edge >= $dwell} {fail "edge $edge must be positive and shorter than dwell $dwell"}
    if {[llength $states] < 1} {fail "the staircase has no state"}
    set count [llength [lindex $states 0]]
    if {$count < 1} {fail "a state holds no line"}
    foreach state $states {
        if {[llength $state] != $count} {fail "states hold [llength $state] and $count lines"}
        if {[lsearch -not -regexp $state {^[01]$}] >= 0} {fail "line levels must be 0 or 1: $state"}
    }

    set points {}
    for {set line 0} {$line < $count} {incr line} {
        set level [lindex $states 0 $line]
        set list [list 0 [expr {$level * $high}]]
        for {set k 1} {$k < [llength $states]} {incr k} {
            set next [lindex $states $k $line]
            if {$next != $level} {
                set start [expr {$k * $dwell}]
                lappend list $start [expr {$level * $high}] [expr {$start + $edge}] [expr {$next * $high}]
                set level $next
            }
        }
        lappend points $list
    }
    return $points
}

# Value of a waveform at the end of each of count dwells. The last end may lie
# a rounding error past the last sample.
proc dac::dwell_ends {times values count dwell} {
    if {![string is integer -strict $count] || $count < 1} {fail "dwell count must be a positive integer, not '$count'"}
    check_numbers [list $dwell] "dwell"
    if {$dwell <= 0} {fail "dwell must be positive, not $dwell"}
    set last [lindex $times end]
    set ends {}
    for {set k 1} {$k <= $count} {incr k} {
        set t [expr {$k * $dwell}]
        if {$t > $last && $t - $last < 1e-6 * $dwell} {set t $last}
        lappend ends [measure::value_at $times $values $t]
    }
    return $ends
}

# CARRIES
# Codes on both sides of each unary carry, with the end points, in the order
# the staircase visits them.
proc dac::carry_codes {} {
    set codes {0}
    for {set k 1} {$k < 32} {incr k} {
        lappend codes [expr {32 * $k - 1}] [expr {32 * $k}]
    }
    lappend codes 1023
    return $codes
}

# Dictionary of code and value from the first values of a staircase over
# dac::carry_codes.
proc dac::carry_values {values} {
    set codes [carry_codes]
    if {[llength $values] < [llength $codes]} {fail "[llength $values] values for [llength $codes] carry codes"}
    set result [dict create]
    foreach code $codes value [lrange $values 0 [expr {[llength $codes] - 1}]] {
        dict set result $code $value
    }
    return $result
}

# OPERATING POINT REUSE
# The .ic lines that ngspice's wrnodev writes, turned into .nodeset lines so
# that a later deck starts its operating point from that state.
proc dac::nodeset_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {continue}
        if {![regexp -nocase {^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$} $line -> node value]} {
            fail "not a node line: '$line'"
        }
        check_numbers [list $value] "node $node"
        lappend lines ".nodeset v($node)=$value"
    }
    if {[llength $lines] == 0} {fail "no node voltages"}
    return [join $lines \n]
}

# STANDBY FIGURES
# Largest move of a waveform away from its value at from, over from to to,
# with its sign.
proc dac::worst_deviation {times values from to} {
    lassign [measure::window $times $values $from $to] window_times window_values
    set start [measure::value_at $times $values $from]
    set worst 0.0
    foreach value $window_values {
        set move [expr {$value - $start}]
        if {abs($move) > abs($worst)} {set worst $move}
    }
    return $worst
}

# Settling after start within a window that ends at stop, toward the value at
# stop. The value at start is interpolated, so start may fall between samples.
proc dac::settling_after {times values start stop tolerance} {
    lassign [measure::window $times $values $start $stop] window_times window_values
    if {[lindex $window_times 0] > $start} {
        set window_times [linsert $window_times 0 $start]
        set window_values [linsert $window_values 0 [measure::value_at $times $values $start]]
    }
    return [measure::settling_time $window_times $window_values $start $tolerance 10]
}

proc dac::change_pct {before after} {
    check_numbers [list $before $after] "current"
    if {$before == 0} {fail "no change in percent from zero"}
    return [expr {100.0 * ($after - $before) / $before}]
}
