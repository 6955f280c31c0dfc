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

# MISMATCH
test mismatch-sigma {each FinFET gets 20 mV over the root of its fins} -body {
    spice::mismatch_netlist ".subckt a d g s\nN1 d g s s nmos_lvt l=20n nfin=4\nN2 d g s s pmos_lvt l=40n nfin=16\nR1 d s 1k\n.ends a"
} -result ".subckt a d g s\nN1 d g s s nmos_lvt l=20n nfin=4 delvtrand=\{agauss(0,0.01,1)\}\nN2 d g s s pmos_lvt l=40n nfin=16 delvtrand=\{agauss(0,0.005,1)\}\nR1 d s 1k\n.ends a"

test mismatch-continuation {a continued device line is joined before its fins are read} -body {
    spice::mismatch_netlist "N1 d g s s nmos_lvt\n+ l=20n nfin=1"
} -result "N1 d g s s nmos_lvt l=20n nfin=1 delvtrand=\{agauss(0,0.02,1)\}"

test mismatch-no-fins {a FinFET without nfin fails} -body {
    spice::mismatch_netlist "N1 d g s s nmos_lvt l=20n"
} -returnCodes error -match glob -result {*without a fin count*}

test mismatch-twice {a device that already carries delvtrand fails} -body {
    spice::mismatch_netlist "N1 d g s s nmos_lvt l=20n nfin=2 delvtrand=0.01"
} -returnCodes error -match glob -result {*already carries delvtrand*}

test mismatch-no-devices {a netlist without FinFETs fails} -body {
    spice::mismatch_netlist "R1 a b 1k"
} -returnCodes error -match glob -result {*no FinFET*}

test mismatch-header {the header's seed line is replaced, not followed} -body {
    spice::mismatch_header "* typical\n.option seed=1 \n.temp 25" 7
} -result "* typical\n.temp 25\n.option seed=7"

test mismatch-header-no-seed {a header without a seed line fails} -body {
    spice::mismatch_header "* typical\n.temp 25" 7
} -returnCodes error -match glob -result {*0 seed lines*}

test mismatch-header-bad-seed {a seed of zero fails} -body {
    spice::mismatch_header "* typical\n.option seed=1" 0
} -returnCodes error -match glob -result {*positive integer*}

# OPERATING POINTS
test operating-point-good {node voltages are read, and branch currents and device nodes are left out} -body {
    spice::read_operating_point [case op_good.txt]
} -result {vdd 7.0000000000e-01 x 6.9999986629e-01 x_drive 7.0000000000e-01 xd.an 1.1572841186e-07}

foreach {name file pattern} {
    missing  op_missing.txt  {no operating point *}
    garbled  op_garbled.txt  {*line 3 is not a name and a number*}
    twice    op_twice.txt    {*names node x twice}
    empty    table_empty.txt {*holds no node voltages}
} {
    test operating-point-$name "a $name operating point fails" -body [list spice::read_operating_point [case $file]] \
        -returnCodes error -match glob -result $pattern
}

test nodeset-lines {nodes go eight to a nodeset line} -body {
    set nodes [dict create]
    for {set k 1} {$k <= 9} {incr k} {dict set nodes n$k 0.$k}
    spice::nodeset_lines $nodes
} -result ".nodeset v(n1)=0.1 v(n2)=0.2 v(n3)=0.3 v(n4)=0.4 v(n5)=0.5 v(n6)=0.6 v(n7)=0.7 v(n8)=0.8\n.nodeset v(n9)=0.9"

# JOB LIMIT
test job-limit-default {eight processes by default} -body {
    unset -nocomplain ::env(GIGA_JOBS)
    spice::job_limit
} -result 8

test job-limit-garbled {a job limit that is not a positive integer fails} -body {
    set ::env(GIGA_JOBS) two
    spice::job_limit
} -cleanup {unset -nocomplain ::env(GIGA_JOBS)} -returnCodes error -match glob -result {*positive integer*}

# PRIORITY
test nice-default {benches run at normal priority unless told} -body {
    unset -nocomplain ::env(GIGA_NICE)
    spice::nice_level
} -result 0

test nice-garbled {a priority outside 0 to 19 fails} -body {
    set ::env(GIGA_NICE) 25
    spice::nice_level
} -cleanup {unset -nocomplain ::env(GIGA_NICE)} -returnCodes error -match glob -result {*0 to 19*}

cleanupTests
