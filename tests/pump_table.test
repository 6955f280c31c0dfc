package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts pump_table.tcl]

proc table {name} {
    set f [open [file join $::here cases $name]]
    set text [read $f]
    close $f
    return $text
}

# Mode m and band b sit at bits m * 16 + b * 2, so the rows read from the top
# of the constant down: N = 16, then 14, then 12, band 7 first in each.
test pump-table-flat {settings in both orders land on their own bits} -body {
    pump_table_flat [pump_table_values [table pump_table_mixed.svh]]
} -result "// Written by scripts/pump_table.tcl from rtl/pump_table.svh.\nlocalparam logic \[47:0\] PUMP_TABLE_FLAT = 48'h6aaa40031be4;\n"

test pump-table-values {the rows read in order} -body {
    pump_table_values [table pump_table_mixed.svh]
} -result {0 1 2 3 3 2 1 0 3 0 0 0 0 0 0 1 2 2 2 2 2 2 2 1}

foreach {name file pattern} {
    bad-value   pump_table_bad_value.svh   {not a setting from 2'd0 to 2'd3: 2'd4}
    short-row   pump_table_short_row.svh   {a row holds 7 settings, not 8*}
    two-rows    pump_table_two_rows.svh    {PUMP_TABLE holds 2 rows, not 3}
    undeclared  pump_table_undeclared.svh  {no PUMP_TABLE*declaration}
} {
    test pump-table-$name "a table with $name fails" -body [list pump_table_values [table $file]] \
        -returnCodes error -match glob -result $pattern
}

cleanupTests
