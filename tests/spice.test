package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# WAVEFORM TABLES
test table-good {a wrdata table reads by vector name} -body {
    set table [spice::read_table [case table_good.txt]]
    list [dict keys $table] [spice::column $table v(ref)] [lindex [spice::column $table v(fb)] end]
} -result {{time v(ref) v(fb)} {0.00000000e+00 3.50000000e-01 7.00000000e-01} 0.00000000e+00}

foreach {name file pattern} {
    missing       table_missing.txt      {no table *}
    ragged        table_ragged.txt       {*line 3 has 2 fields, not 3}
    text          table_text.txt         {*'\*\*\*\*\*\*\*\*' is not a number}
    nan           table_nan.txt          {*'nan' is not a number}
    headerless    table_headerless.txt   {*no header*}
    header-only   table_header_only.txt  {*holds no rows}
    empty         table_empty.txt        {*no header*}
} {
    test table-$name "a $name table fails" -body [list spice::read_table [case $file]] \
        -returnCodes error -match glob -result $pattern
}

test column-missing {an absent vector fails} -body {
    spice::column [spice::read_table [case table_good.txt]] v(out)
} -returnCodes error -match glob -result {*no vector 'v(out)'*}

# FIGURES
test figure-line {a figure prints as name = value} -body {
    spice::figure dj_pp_ps 6.25
} -output "dj_pp_ps = 6.25\n"

test figure-not-number {a figure that is not a number fails} -body {
    spice::figure dj_pp_ps {}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
