package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl loopdeck.tcl]

proc case_file {name} {
    return [file join $::here cases $name]
}

# PUMP SETTING
# The mixed table reads 0 1 2 3 3 2 1 0 for N = 12, 3 0 0 0 0 0 0 1 for N = 14
# and 2 2 2 2 2 2 2 1 for N = 16.
test loopdeck-pump-setting-known {mode selects the row and band the column} -body {
    lmap {nsel band} {0 3 1 0 1 7 2 7 2 0} {loopdeck::pump_setting $nsel $band [case_file pump_table_mixed.svh]}
} -result {3 3 1 1 2}

test pump-setting-order {mode and band swapped give other settings} -body {
    list [loopdeck::pump_setting 0 1 [case_file pump_table_mixed.svh]] \
        [loopdeck::pump_setting 1 0 [case_file pump_table_mixed.svh]]
} -result {1 3}

test pump-setting-range {a mode of 3 or a band of 8 fails} -body {
    list [catch {loopdeck::pump_setting 3 0 [case_file pump_table_mixed.svh]} first] $first \
        [catch {loopdeck::pump_setting 0 8 [case_file pump_table_mixed.svh]}]
} -result {1 {no pump table entry for mode 3 and band 0} 1}

test pump-setting-garbled {a table with a setting of 4 fails} -body {
    loopdeck::pump_setting 0 0 [case_file pump_table_bad_value.svh]
} -returnCodes error -match glob -result {*not a setting from 2'd0 to 2'd3: 2'd4}

test pump-setting-missing {a missing table fails} -body {
    loopdeck::pump_setting 0 0 [case_file pump_table_none.svh]
} -returnCodes error -match glob -result {*pump_table_none.svh*}

# STEP WINDOWS
# With the source's falling edge at 6.5075 ns (delay 4.5 ns, 15 ps edges) and a
# clock delay of 0 to 60 ps, the 2 ps window runs from 6.4975 to 6.6275 ns.
test strobe-points-fine {a 5 ps step cap keeps only the 2 ps windows} -body {
    set numbers [regexp -all -inline {[0-9][-0-9.e+]*} [loopdeck::strobe_points 4.5e-9 8e-9 5e-12]]
    set times [lmap {time level} [lrange $numbers 2 end] {set time}]
    list [llength $times] [lindex $times 0] [lindex $times end] [lrange $numbers 0 1] \
        [lmap {time level} [lrange $numbers 2 7] {set level}]
} -result {65 6.497500e-09 6.625500e-09 {0 0} {1 0 1}}

test strobe-points-coarse {a 20 ps step cap adds the 10 ps windows after both edges} -body {
    set numbers [regexp -all -inline {[0-9][-0-9.e+]*} [loopdeck::strobe_points 4.5e-9 8e-9 20e-12]]
    set times [lmap {time level} [lrange $numbers 2 end] {set time}]
    list [lindex $times 0] [lindex $times end] [expr {[llength $times] > 65 + 2 * 21}]
} -result {4.497500e-09 6.857500e-09 1}

cleanupTests
