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
test settling-length-known {the model's cycles, then the window} -body {
    lmap cycles {62 58 82} {loopdeck::settling_length $cycles 32}
} -result {94 90 114}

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
# Codes 700 701 702 702 703 703 against a start of 700 give a second-half
# mean move of 8/3, and errors falling by 1 ps a cycle a trend of -1 ps.
test correction-known {mean code move from the start code and error slope} -body {
    set result [loopdeck::start_correction {700 701 702 702 703 703} {10e-12 9e-12 8e-12 7e-12 6e-12 5e-12} 700]
    list [format %.4f [dict get $result move]] [format %.4g [dict get $result trend]]
} -result {2.6667 -1e-12}

test correction-down {a code that falls from its start moves down} -body {
    set result [loopdeck::start_correction {700 700 699 699 698 698} {0 1e-12 2e-12 3e-12 4e-12 5e-12} 700]
    list [format %.4f [dict get $result move]] [format %.4g [dict get $result trend]]
} -result {-1.6667 1e-12}

test correction-short {three cycles fail} -body {
    loopdeck::start_correction {1 2 3} {0 0 0} 1
} -returnCodes error -result {the correction needs four cycles, got 3}

test correction-nan {a garbled code fails} -body {
    loopdeck::start_correction {1 2 nan 3} {0 0 0 0} 1
} -returnCodes error -match glob -result {*correction input*}

test sign-right-known {late raises and early lowers the code} -body {
    set plus {move 1.5 trend -0.5e-12}
    set minus {move -1.0 trend 0.4e-12}
    list [loopdeck::sign_right $plus $minus] [loopdeck::sign_right $minus $plus] \
        [loopdeck::sign_right $plus {move 0.0 trend 0.4e-12}] [loopdeck::sign_right $plus {move -1.0 trend -0.1e-12}]
} -result {1 0 0 0}

test sign-right-missing {a correction without its trend fails} -body {
    loopdeck::sign_right {move 1.0} {move -1.0 trend 1e-12}
} -returnCodes error -match glob -result {a correction lacks*}

# JOBS AS THEY END
# Fake jobs whose status, timing and table files are written by the test.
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

test collect-both {two runs that end give their tables and statistics in order} -setup {
    set folder [file join [temporaryDirectory] collect_jobs]
    file delete -force $folder
    file mkdir $folder
    set saved_dir $loopdeck::dir
    set saved_statistics $loopdeck::statistics
    set loopdeck::dir $folder
    set loopdeck::statistics {}
} -body {
    set first [fake_job $folder fast 0 "Transient timepoints = 7"]
    set second [fake_job $folder slow 0 "Transient timepoints = 9"]
    set tables [loopdeck::collect [list [dict create name fast options {} job $first] \
                                       [dict create name slow options {} job $second]]]
    list [llength $tables] [lmap {name points cpu} $loopdeck::statistics {list $name $points $cpu}]
} -cleanup {
    set loopdeck::dir $saved_dir
    set loopdeck::statistics $saved_statistics
    file delete -force $folder
} -result {2 {{fast 7 2.5} {slow 9 2.5}}}

test collect-stop-fails {a run that stops on its step fails and is not repeated} -setup {
    set folder [file join [temporaryDirectory] collect_jobs]
    file delete -force $folder
    file mkdir $folder
    set saved_dir $loopdeck::dir
    set loopdeck::dir $folder
    rename loopdeck::launch saved_launch
    proc loopdeck::launch {runs} {
        error "a stopped run was launched again"
    }
} -body {
    set job [fake_job $folder fast 1 "Timestep too small; time = 1e-9"]
    loopdeck::collect [list [dict create name fast options {} job $job]]
} -cleanup {
    rename loopdeck::launch {}
    rename saved_launch loopdeck::launch
    set loopdeck::dir $saved_dir
    file delete -force $folder
} -returnCodes error -match glob -result {ngspice failed on *fast.cir*}


# START STATE
# A wrdata table of every vector names the time twice; only its last row is
# read, and only the core's nodes are kept.
test last-point-known {the last row of the core's nodes} -body {
    set path [makeFile [join [list \
        " time v(vdd) time v(xpll.xcore.vb) v(xpll.xcore.xcmp.latch_plus) i(vdd)" \
        " 0 0 0 0 0 0" \
        " 2e-07 0.7 2e-07 0.41 0.69 -1e-05"] \n] last_point_case.txt]
    loopdeck::last_point $path
} -result {xpll.xcore.vb 0.41 xpll.xcore.xcmp.latch_plus 0.69}

test last-point-short-row {a last row with a field missing fails} -body {
    set path [makeFile [join [list " time v(xpll.xcore.vb) v(xpll.xcore.vc)" " 2e-07 0.41"] \n] last_point_short.txt]
    loopdeck::last_point $path
} -returnCodes error -match glob -result {*2 fields for 3 names}

test last-point-nan {a node that ends at nan fails} -body {
    set path [makeFile [join [list " time v(xpll.xcore.vb)" " 2e-07 nan"] \n] last_point_nan.txt]
    loopdeck::last_point $path
} -returnCodes error -match glob -result {*ends with*}

test free-of-ring-known {the ring group, vf and C1 are left free} -body {
    loopdeck::free_of_ring {xpll.xcore.vb 0.4 xpll.xcore.xvco.stage1 0.3 xpll.xcore.vf 0.2
                            xpll.xcore.xfilter.zero 0.2 xpll.xcore.xfilter.mid 0.5 xpll.xcore.ring_p 0.7}
} -result {xpll.xcore.vb 0.4 xpll.xcore.xfilter.mid 0.5}

test clamp-lines-known {one 1 S clamp a node, scaled with the supply, until the clamps let go} -body {
    set loopdeck::start_state {xpll.xcore.vb 0.41}
    set lines [loopdeck::clamp_lines]
    set loopdeck::start_state {}
    set lines
} -result [list [format "Bclamp0 0 xpll.xcore.vb I = (time < %.6e) ? 1.0 * (0.41 * V(vdd) / {vdd} - V(xpll.xcore.vb)) : 0" $loopdeck::clamp_until]]

test clamp-lines-empty {no start state fails} -body {
    loopdeck::clamp_lines
} -returnCodes error -match glob -result {no start state*}

# Edges after 10 ns scaled by 1.001 from there.
test scaled-edges-known {edges before the start stay, later ones stretch} -body {
    lmap edge [loopdeck::scaled_edges {5e-9 10e-9 14e-9 18e-9} 10e-9 1.001] {format %.4f [expr {$edge * 1e9}]}
} -result {5.0000 10.0000 14.0040 18.0080}

test scaled-edges-negative {a scale of zero fails} -body {
    loopdeck::scaled_edges {1e-9} 0 0
} -returnCodes error -result {an edge scale must be positive, not 0}

test mean-before-known {the level before each edge, averaged} -body {
    loopdeck::mean_before {0 1 2 3 4 5} {0 10 20 30 40 50} {2.5 4.5} 0.5
} -result 30.0

test mean-before-none {no edge fails} -body {
    loopdeck::mean_before {0 1 2} {0 1 2} {} 0.5
} -returnCodes error -result {no edge to read the level before}

cleanupTests
