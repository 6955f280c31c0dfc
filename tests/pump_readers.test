package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl modelfit.tcl]
source [file join $here .. tcl blocks.tcl]

# HELPERS
# Numbers agree to 1 ppm, or to 1e-15 near zero.
customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-6 * abs($e) + 1e-15} {return 0}
    }
    return 1
}}}

set folder [makeDirectory pump_readers]
set env(SIGNOFF_DIR) $folder

proc sweep_points {} {
    return [lmap index {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {expr {0.15 + 0.025 * $index}}]
}

# Idle leak of setting s at point i, in A, and the sink gate in V.
proc idle_current {setting index} {
    return [expr {-1e-9 * ($setting + 1) + 1e-11 * $index}]
}

proc idle_gate {setting index} {
    return [expr {0.2 + 0.01 * $setting + 0.001 * $index}]
}

# UP and DN pulse currents: UP sources into vf and DN sinks from it.
proc pulse_current {setting state index} {
    set magnitude [expr {12.5e-6 * ($setting + 1) * (1 - 0.002 * $index)}]
    return [expr {$state eq "up" ? $magnitude : -$magnitude}]
}

# Writes the idle table of one setting with its columns in the given order.
proc write_idle {setting {order {pump_current sink_gate}} {rows 17} {bad {}}} {
    set lines [list "v-sweep [join $order]"]
    foreach point [lrange [sweep_points] 0 [expr {$rows - 1}]] index [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} 0 [expr {$rows - 1}]] {
        set line $point
        foreach name $order {
            set value [expr {$name eq "pump_current" ? [idle_current $setting $index] : [idle_gate $setting $index]}]
            if {$bad ne "" && $index == 5 && $name eq "sink_gate"} {set value $bad}
            append line " $value"
        }
        lappend lines $line
    }
    spice::write_file [file join $::folder pump_${setting}_idle.txt] [join $lines \n]\n
}

proc write_all_idle {} {
    foreach setting {0 1 2 3} {write_idle $setting}
}

# Writes the pulse points, DN before UP and settings from the top, so that a
# reader keyed on position rather than on the labels reads them wrong.
proc write_points {{skip {}} {extra {}}} {
    set lines {}
    foreach setting {3 2 1 0} {
        foreach state {dn up} {
            for {set index 16} {$index >= 0} {incr index -1} {
                if {[list $setting $state $index] eq $skip} continue
                lappend lines "pump_point $setting $state $index [pulse_current $setting $state $index]"
            }
        }
    }
    lappend lines {*}$extra
    spice::write_file [file join $::folder pump_points.txt] [join $lines \n]\n
}

# Noise as ngspice leaves it: the rms density, V/sqrt(Hz) with a 1 V/A sense.
proc write_noise {state white flicker} {
    set lines [list "frequency onoise_spectrum"]
    foreach f {1e3 1e4 1e5 1e6 1e7 1e8 1e9} {
        lappend lines "$f [expr {sqrt($white + $flicker / $f)}]"
    }
    spice::write_file [file join $::folder pump_noise_$state.txt] [join $lines \n]\n
}

proc write_pulse_case {} {
    write_all_idle
    dict set blocks::values pump_idle [blocks::read_pump_idle {}]
    write_points
    write_noise up 4e-24 2e-16
    write_noise dn 9e-24 5e-16
}

# IDLE SWEEP
test pump-idle-known {leak and sink gate of every setting come back by name} -body {
    write_all_idle
    set idle [blocks::read_pump_idle {}]
    list {*}[lrange [dict get $idle 2 pump_current] 0 1] [lindex [dict get $idle 3 sink_gate] 16] \
        [lindex [dict get $idle 0 sweep] end]
} -match near -result {-3e-9 -2.99e-9 0.246 0.55}

test pump-idle-swapped-columns {a table with its columns the other way round reads the same} -body {
    write_all_idle
    write_idle 1 {sink_gate pump_current}
    set idle [blocks::read_pump_idle {}]
    list [lindex [dict get $idle 1 pump_current] 4] [lindex [dict get $idle 1 sink_gate] 4]
} -match near -result {-1.96e-9 0.214}

test pump-idle-short {a sweep with 16 points fails} -body {
    write_all_idle
    write_idle 2 {pump_current sink_gate} 16
    blocks::read_pump_idle {}
} -returnCodes error -match glob -result {*setting 2 holds 16 points*}

test pump-idle-garbled {a value that is not a number fails} -body {
    write_all_idle
    write_idle 0 {pump_current sink_gate} 17 nan
    blocks::read_pump_idle {}
} -returnCodes error -match glob -result {*not a number*}

test pump-idle-missing {a missing table fails} -body {
    write_all_idle
    file delete [file join $folder pump_3_idle.txt]
    blocks::read_pump_idle {}
} -returnCodes error -match glob -result {no table *pump_3_idle.txt}

# PULSE CURRENTS
test pump-pulse-known {UP and DN currents by label, with the idle sweep as their abscissa} -body {
    write_pulse_case
    set pump [blocks::read_pump {}]
    lassign [dict get $pump sweep 1 up] sweep up
    lassign [dict get $pump sweep 1 dn] - dn
    lassign [dict get $pump sweep 3 idle] - idle
    list [lindex $sweep 8] [lindex $up 0] [lindex $up 10] [lindex $dn 0] [lindex $dn 16] [lindex $idle 0]
} -match near -result {0.35 25e-6 24.5e-6 -25e-6 -24.2e-6 -4e-9}

test pump-pulse-noise {white and flicker terms of each branch, not swapped} -body {
    write_pulse_case
    set pump [blocks::read_pump {}]
    concat [dict get $pump noise up] [dict get $pump noise dn]
} -match near -result {4e-24 2e-16 9e-24 5e-16}

test pump-pulse-missing-point {a point that the deck did not print fails} -body {
    write_pulse_case
    write_points {2 dn 7}
    blocks::read_pump {}
} -returnCodes error -result {no single dn current at pump setting 2, point 7}

test pump-pulse-twice {a point printed twice fails} -body {
    write_pulse_case
    write_points {} {"pump_point 0 up 3 1e-5"}
    blocks::read_pump {}
} -returnCodes error -result {no single up current at pump setting 0, point 3}

test pump-pulse-garbled {a point whose value is not a number fails} -body {
    write_pulse_case
    write_points {1 up 12} {"pump_point 1 up 12 -nan"}
    blocks::read_pump {}
} -returnCodes error -result {the up current sweep of pump setting 1 holds '-nan', which is not a finite number}

test pump-pulse-no-idle {the pulse reader fails without the idle sweep} -body {
    write_pulse_case
    dict unset blocks::values pump_idle
    blocks::read_pump {}
} -returnCodes error -result {no result of pump_idle}

test pump-pulse-no-noise {a missing noise spectrum fails} -body {
    write_pulse_case
    file delete [file join $folder pump_noise_dn.txt]
    blocks::read_pump {}
} -returnCodes error -match glob -result {no table *pump_noise_dn.txt}

cleanupTests
