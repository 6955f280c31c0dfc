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

# SETTLING CORE
test settling-core-group {the five ring-rate instances give way to one group} -body {
    set text [loopdeck::settling_core [spice::read_file [case_file core_group.spice]]]
    list [regexp -all -line {^x(vco|cml|divider|dcc|detector) } $text] [regexp -all -line {^xring .* ring_group$} $text] \
        [regexp -all -line {^x(bias|duty) } $text] [regexp {xring[^\n]*\n\.ends pll_core} $text]
} -result {0 1 2 1}

test settling-core-missing {a core without its corrector fails} -body {
    loopdeck::settling_core [spice::read_file [case_file core_group_no_dcc.spice]]
} -returnCodes error -result {the core has 0 instances named xdcc}

# COUNT EDGES
test count-edges-known {crossings of each whole count plus 0.5} -body {
    loopdeck::count_edges {0 1 2 3 4 5} {0 0.4 0.6 1.4 1.6 0} 0.5
} -result {1.5 3.5}

test count-edges-offset {another offset moves the crossings} -body {
    loopdeck::count_edges {0 1 2 3 4 5} {0 0.4 0.6 1.4 1.6 0} 0.1
} -result {0.25 2.625}

test count-edges-garbled {a count that is not a number fails} -body {
    loopdeck::count_edges {0 1 2} {0 nan 0.6} 0.5
} -returnCodes error -result {the count reads 'nan' at 1 s}

# RING FIT
# 200 MHz over 10 uA is 2e13 Hz/A, and code 512 lies halfway between the fit
# codes, at 45 uA.
test ring-fit-known {slope, current and frequency at the start code} -body {
    set fit [loopdeck::ring_fit 384 640 3.0e9 3.2e9 40e-6 50e-6 512 3.1e9]
    list [format %.4g [dict get $fit hz_per_a]] [format %.4g [dict get $fit i0]] [format %.4g [dict get $fit f0]]
} -result {2e+13 4.5e-05 3.1e+09}

test ring-fit-order {currents given high first fail} -body {
    loopdeck::ring_fit 384 640 3.0e9 3.2e9 50e-6 40e-6 512 3.1e9
} -returnCodes error -match glob -result {*current and frequency rising*}

test ring-fit-garbled {a missing current fails} -body {
    loopdeck::ring_fit 384 640 3.0e9 3.2e9 {} 50e-6 512 3.1e9
} -returnCodes error -result {the ring fit got ''}

# SETTLING LENGTH
test settling-length-known {twice the model's cycles, then the window} -body {
    lmap cycles {62 58 82} {loopdeck::settling_length $cycles 32}
} -result {156 148 196}

test settling-length-garbled {no model figure fails} -body {
    loopdeck::settling_length nan 32
} -returnCodes error -match glob -result {no settling length*}

# RING EDGE COUNT
# Three reference cycles of 4 ns at N = 14 hold 42 ring edges.
proc ring_edges {count} {
    lmap index [lrange [lsearch -all [lrepeat $count x] x] 0 end] {expr {0.1e-9 + $index * 4e-9 / 14}}
}
test count-check-known {42 edges in three cycles are right at N = 14} -body {
    set check [loopdeck::count_check [ring_edges 42] {0 4e-9 8e-9 12e-9} 14]
    list [dict get $check per_ref] [dict get $check right]
} -result {14.0 1}

test count-check-edge {one edge over is right and two under is not} -body {
    list [dict get [loopdeck::count_check [ring_edges 43] {0 4e-9 8e-9 12e-9} 14] right] \
        [dict get [loopdeck::count_check [ring_edges 40] {0 4e-9 8e-9 12e-9} 14] right] \
        [dict get [loopdeck::count_check [ring_edges 42] {0 4e-9 8e-9 12e-9} 12] right]
} -result {1 0 0}

test count-check-missing {a single ref edge fails} -body {
    loopdeck::count_check [ring_edges 42] {0} 14
} -returnCodes error -result {the count needs two ref edges, got 1}

# CORRECTION SIGN
# Code differences 0 1 1 1 3 3 give a second-half mean of 7/3, and errors
# falling by 1 ps a cycle a trend of -1 ps.
test correction-known {mean code shift and error slope against the reference run} -body {
    set result [loopdeck::correction {700 701 702 702 703 703} {10e-12 9e-12 8e-12 7e-12 6e-12 5e-12} \
                    {700 700 701 701 700 700} {0 0 0 0 0 0}]
    list [format %.4f [dict get $result move]] [format %.4g [dict get $result trend]]
} -result {2.3333 -1e-12}

test correction-order {the runs swapped give the opposite signs} -body {
    set result [loopdeck::correction {700 700 701 701 700 700} {0 0 0 0 0 0} \
                    {700 701 702 702 703 703} {10e-12 9e-12 8e-12 7e-12 6e-12 5e-12}]
    list [format %.4f [dict get $result move]] [format %.4g [dict get $result trend]]
} -result {-2.3333 1e-12}

test correction-short {three cycles fail} -body {
    loopdeck::correction {1 2 3} {0 0 0} {1 2 3} {0 0 0}
} -returnCodes error -result {the correction needs four cycles of both runs, got 3}

test sign-right-known {late raises and early lowers the code} -body {
    set plus {move 1.5 trend -0.5e-12}
    set minus {move -1.0 trend 0.4e-12}
    list [loopdeck::sign_right $plus $minus] [loopdeck::sign_right $minus $plus] \
        [loopdeck::sign_right $plus {move 0.0 trend 0.4e-12}] [loopdeck::sign_right $plus {move -1.0 trend -0.1e-12}]
} -result {1 0 0 0}

test sign-right-missing {a correction without its trend fails} -body {
    loopdeck::sign_right {move 1.0} {move -1.0 trend 1e-12}
} -returnCodes error -match glob -result {a correction lacks*}

# SETTLING STEP WINDOWS
# Source edges at 4.5075, 6.5075, 8.5075 and 10.5075 ns, windows in ps.
test settling-windows-known {2 ps at the start, 5 ps to the aligned edge and around each source edge} -body {
    lmap window [loopdeck::settling_windows 4.5e-9 9e-9 5e-9] {
        lmap value $window {format %.1f [expr {$value * 1e12}]}
    }
} -result {{0.0 300.0 2.0} {300.0 5000.0 5.0} {6317.5 6627.5 5.0} {8387.5 8807.5 5.0} {10317.5 10627.5 5.0}}

test settling-windows-clipped {a window that starts before fine_until starts there} -body {
    lmap value [lindex [loopdeck::settling_windows 4.5e-9 9e-9 4.6e-9] 2] {format %.1f [expr {$value * 1e12}]}
} -result {4600.0 4807.5 5.0}

test settling-windows-open {an open run steps finely only at the start} -body {
    list [loopdeck::settling_windows 4.5e-9 9e-9 300e-12 0] [llength [loopdeck::settling_windows 4.5e-9 9e-9 300e-12]]
} -result {{{0 300e-12 2e-12}} 5}

# JOBS AS THEY END
# Fake jobs whose status, timing and table files are written by the test. The
# first stops on its step and is repeated, the second ends cleanly, and the
# repeat is started before the second job has ended.
proc fake_job {folder name status log} {
    set job [dict create deck [file join $folder $name.cir] log [file join $folder $name.log] \
                 status [file join $folder $name.status] timing [file join $folder $name.time]]
    spice::write_file [dict get $job log] $log
    spice::write_file [dict get $job timing] "cpu 2.0 0.5"
    spice::write_file [file join $folder $name.txt] "time v(a)\n0 1\n1e-9 2"
    if {$status ne ""} {
        spice::write_file [dict get $job status] $status
    }
    return $job
}

test collect-repeat-first {a stopped run is repeated before a later job ends} -setup {
    set folder [file join [temporaryDirectory] collect_jobs]
    file delete -force $folder
    file mkdir $folder
    set saved_dir $loopdeck::dir
    set saved_statistics $loopdeck::statistics
    set loopdeck::dir $folder
    set loopdeck::statistics {}
    set order {}
    rename loopdeck::launch saved_launch
    proc loopdeck::launch {runs} {
        lassign $runs name options
        lappend ::order repeat_$name [file exists [file join $loopdeck::dir slow.status]]
        set job [fake_job $loopdeck::dir $name 0 "Transient timepoints = 7"]
        spice::write_file [file join $loopdeck::dir slow.status] 0
        return [list [dict create name $name options $options job $job]]
    }
} -body {
    set first [fake_job $folder fast 1 "Timestep too small; time = 1e-9"]
    set second [fake_job $folder slow "" "Transient timepoints = 9"]
    set tables [loopdeck::collect [list [dict create name fast options {} job $first] \
                                       [dict create name slow options {} job $second]]]
    list $order [llength $tables] [lmap {name points cpu} $loopdeck::statistics {list $name $points $cpu}] \
        [file exists [file join $folder fast_stopped1.log]]
} -cleanup {
    rename loopdeck::launch {}
    rename saved_launch loopdeck::launch
    set loopdeck::dir $saved_dir
    set loopdeck::statistics $saved_statistics
    file delete -force $folder
} -result {{repeat_fast 0} 2 {{fast_stopped1 0 2.5} {fast 7 2.5} {slow 9 2.5}} 1}

test collect-no-third-run {a second repeat that stops again fails} -setup {
    set folder [file join [temporaryDirectory] collect_jobs]
    file delete -force $folder
    file mkdir $folder
    set saved_dir $loopdeck::dir
    set loopdeck::dir $folder
} -body {
    set job [fake_job $folder fast 1 "Timestep too small; time = 1e-9"]
    loopdeck::collect [list [dict create name fast options {retry 2} job $job]]
} -cleanup {
    set loopdeck::dir $saved_dir
    file delete -force $folder
} -returnCodes error -match glob -result {ngspice failed on *fast.cir*}

cleanupTests
