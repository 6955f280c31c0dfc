package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl ringdeck.tcl]

# BENCH ENVIRONMENT
set run_dir [makeDirectory ringdeck_run]
array set ::env [list SIGNOFF_VDD 0.7 SIGNOFF_DIR $run_dir \
                     SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice]

# HELPERS
customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-6 * abs($e) + 1e-15} {return 0}
    }
    return 1
}}}

proc line_present {lines line} {
    return [expr {[lsearch -exact $lines $line] >= 0}]
}

# A wrdata table of a square clock with 20 ps edges, first rising edge at
# delay, with vdac and the ring current held.
proc clock_table {path period high delay stop vdac current} {
    set rows [list "time v(clock) v(vdac) ring_current"]
    set row [list 0 0 $vdac $current]
    lappend rows [join $row]
    for {set rise $delay} {$rise + $period <= $stop} {set rise [expr {$rise + $period}]} {
        set fall [expr {$rise + $high * $period}]
        foreach {t level} [list $rise 0 [expr {$rise + 20e-12}] 0.7 $fall 0.7 [expr {$fall + 20e-12}] 0] {
            lappend rows [format "%.12e %g %g %g" $t $level $vdac $current]
        }
    }
    lappend rows [format "%.12e 0 %g %g" $stop $vdac $current]
    spice::write_file $path "[join $rows \n]\n"
}

# CODE LINES
test ringdeck-levels-imported {the ring deck decodes a code as the DAC does} -body {
    list [join [ringdeck::levels 287] {}] [expr {[ringdeck::levels 700] eq [dac::levels 700]}]
} -result {11000000000011111 1}

# TIMING
test ringdeck-first-guess-plane {the default plane and a bench's own} -body {
    set default [lmap point {{0 0} {3 512} {7 1023}} {ringdeck::first_guess {*}$point}]
    set saved $ringdeck::plane
    set ringdeck::plane {1.779e9 0.412e9 0.633e6}
    set own [lmap point {{0 0} {7 1023}} {ringdeck::first_guess {*}$point}]
    set ringdeck::plane $saved
    concat $default $own
} -match near -result {1.66e9 3.629336e9 6.143019e9 1.779e9 5.310559e9}

test ringdeck-timing-known {step and stop time at 50 steps and five cycles, then at 36 and three} -body {
    set first [list [ringdeck::max_step 2e9] [ringdeck::stop_time 2e9]]
    set saved [list $ringdeck::steps $ringdeck::cycles]
    lassign {36 3} ringdeck::steps ringdeck::cycles
    set second [list [ringdeck::max_step 2e9] [ringdeck::stop_time 2e9]]
    lassign $saved ringdeck::steps ringdeck::cycles
    concat $first $second
} -match near -result {8.3333333e-12 4.125e-9 1.1574074e-11 2.875e-9}

test ringdeck-timing-bad {a zero, negative, infinite or garbled guess fails} -body {
    list [catch {ringdeck::max_step 0}] [catch {ringdeck::max_step -2e9}] [catch {ringdeck::stop_time Inf}] \
        [catch {ringdeck::stop_time x}] [catch {ringdeck::first_guess 1 {}}]
} -result {1 1 1 1 1}

# CIRCUIT
# Code 700 is row 2 and column 5 of the unary array with binary part 28.
test ringdeck-circuit-transient {band and code lines, the loaded buffer and the kick} -body {
    set lines [ringdeck::circuit 5 700]
    list [lmap line {"Vband0 band0_drive 0 0.7" "Vband1 band1_drive 0 0.0" "Vband2 band2_drive 0 0.7"
                     "Vrow2 row2_drive 0 0.7" "Vrow3 row3_drive 0 0.0" "Vcol4 col4_drive 0 0.7"
                     "Vcol5 col5_drive 0 0.0" "Vlsb1 lsb1_drive 0 0.0" "Vlsb2 lsb2_drive 0 0.7"
                     "Ireference 0 iref 10u" "Xbuffer outp outn pd ib_cml clock vdd 0 cml2cmos"
                     ".ic v(xvco.stage1_n)=0.35"} {line_present $lines $line}] \
        [lsearch -glob $lines "Nload_ib_cml *"] [lindex $lines end]
} -result {{1 1 1 1 1 1 1 1 1 1 1 1} -1 {.option rshunt=1e9}}

test ringdeck-circuit-dc {without the buffer: the ib_cml diode, no loads and no kick} -body {
    set lines [ringdeck::circuit 2 0 8u 0]
    list [line_present $lines "Ireference 0 iref 8u"] \
        [line_present $lines "Nload_ib_cml ib_cml ib_cml 0 0 nmos_lvt l=40n nfin=2"] \
        [llength [lsearch -all -regexp $lines {^(Xbuffer|Ndivider|Ntrim|\.ic) }]] [lindex $lines end]
} -result {1 1 0 {.option rshunt=1e9}}

test ringdeck-circuit-bad {a band or code out of range or garbled fails} -body {
    list [catch {ringdeck::circuit 8 0}] [catch {ringdeck::circuit x 0}] [catch {ringdeck::circuit 1 1024}] \
        [catch {ringdeck::circuit 1 {}}]
} -result {1 1 1 1}

# DECK
test ringdeck-deck-known {title, transients, code lines and tables of two codes} -body {
    set lines [split [ringdeck::deck 4 {0 2e9 1023 3e9} {} {} end_b4 8u] \n]
    set trans [lsearch -all -inline -glob $lines "tran *"]
    set tables [lsearch -all -inline -glob $lines "wrdata *"]
    set second [lsearch -glob $lines "tran *"]
    list [lindex $lines 0] $trans $tables [llength [lsearch -all -glob $lines "alter *"]] \
        [expr {[lsearch -exact $lines "alter Vlsb4 dc = 0.7"] > $second}] [lindex $lines end]
} -result [list "vco band 4 at codes 0, 1023, reference 8u" \
               {{tran 8.333e-12 4.125e-09 0 8.333e-12} {tran 5.556e-12 3.0833e-09 0 5.556e-12}} \
               {{wrdata end_b4_code0.txt v(clock) v(vdac) ring_current} {wrdata end_b4_code1023.txt v(clock) v(vdac) ring_current}} \
               34 1 .end]

test ringdeck-deck-defaults {band name, codes of the guesses and extra vectors} -body {
    set lines [split [ringdeck::deck 3 {512 3e9} {} {v(xvco.stage1_p)}] \n]
    list [lindex $lines 0] [lsearch -all -inline -glob $lines "wrdata *"]
} -result {{vco band 3 at codes 512} {{wrdata band3_code512.txt v(clock) v(vdac) ring_current v(xvco.stage1_p)}}}

test ringdeck-deck-bad {a code without a guess fails} -body {
    ringdeck::deck 3 {0 2e9} {0 512}
} -returnCodes error -match glob -result {*512*}

test ringdeck-write-band {the deck goes to the run folder under its name} -body {
    set path [ringdeck::write_band 6 {1023 5e9} {} {} end_b6_c1023 13u]
    list [file tail $path] [lindex [split [spice::read_file $path] \n] 0]
} -result {end_b6_c1023.sp {vco band 6 at codes 1023, reference 13u}}

# READING A BAND
# Code 0 runs 2.5 GHz at 40 % high into a window that ends at 3 ns, code 1023
# 5 GHz at 60 % high into one that ends at 2 ns. Edges before the 1 ns start
# and vdac and current before it are left out.
test ringdeck-read-band-known {edges, swing, vdac and ring power of each code} -body {
    clock_table [file join $run_dir band2_code0.txt] 400e-12 0.4 10e-12 3.4e-9 0.3 2e-3
    clock_table [file join $run_dir band2_code1023.txt] 200e-12 0.6 10e-12 2.2e-9 0.4 3e-3
    set points [ringdeck::read_band 2 {0 3.125e9 1023 6.25e9} {log "Transient timepoints = 700\n" cpu 1.5}]
    set result [list [dict get $points steps] [dict get $points cpu]]
    foreach code {0 1023} {
        set rising [dict get $points $code rising]
        lappend result [llength $rising] [measure::frequency $rising] \
            [measure::duty $rising [dict get $points $code falling]] [dict get $points $code swing] \
            [dict get $points $code vdac] [dict get $points $code ring_mw]
    }
    set result
} -match near -result {700 1.5 5 2.5e9 40 1 0.3 1.4 5 5e9 60 1 0.4 2.1}

test ringdeck-read-band-bad {a missing or garbled table, or a log without a point count, fails} -body {
    clock_table [file join $run_dir band1_code0.txt] 400e-12 0.4 10e-12 3.2e-9 0.3 2e-3
    spice::write_file [file join $run_dir band1_code512.txt] "time v(clock) v(vdac) ring_current\n0 x 0.3 2e-3\n"
    set log {log "Transient timepoints = 700" cpu 1}
    list [catch {ringdeck::read_band 1 {0 3.125e9 1023 3e9} $log}] \
        [catch {ringdeck::read_band 1 {512 3e9} $log}] \
        [catch {ringdeck::read_band 1 {0 3.125e9} {log "" cpu 1}}] \
        [catch {ringdeck::read_band 1 {0 3.125e9} $log}]
} -result {1 1 1 0}

cleanupTests
