source [file join [file dirname [info script]] .. tcl spice.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl ringdeck.tcl]
namespace import ringdeck::*

set dir [spice::run_dir]
set vdd [spice::vdd]

set codes {0 512 1023}
set bands {0 1 2 3 4 5 6 7}

set frequency [dict create]
set oscillating 0
set steps 0
set cpu 0.0
set fewest_steps 1e9
set duties {}
set reruns 0
foreach band $bands {
    set guesses [dict create]
    foreach code $codes {
        dict set guesses $code [first_guess $band $code]
    }
    set points [run_band $band $guesses]

    # A point with at least two edges but outside the guess bounds gets its
    # measured frequency as the next guess.
    set again 0
    foreach code $codes {
        set rising [dict get $points $code rising]
        if {[llength $rising] < 2 || ![dict get $points $code swing]} {continue}
        set f [measure::frequency $rising]
        set guess [dict get $guesses $code]
        if {[llength $rising] < 5 || 1.0 / ($f * [max_step $guess]) < 50} {
            dict set guesses $code $f
            set again 1
        }
    }
    if {$again} {
        set steps [expr {$steps + [dict get $points steps]}]
        set cpu [expr {$cpu + [dict get $points cpu]}]
        incr reruns
        set points [run_band $band $guesses]
    }
    set steps [expr {$steps + [dict get $points steps]}]
    set cpu [expr {$cpu + [dict get $points cpu]}]

    foreach code $codes {
        set rising [dict get $points $code rising]
        if {[llength $rising] >= 5 && [dict get $points $code swing]} {
            set f [measure::frequency $rising]
            dict set frequency $band $code [expr {$f / 1e9}]
            lappend duties [measure::duty $rising [dict get $points $code falling]]
            set fewest_steps [expr {min($fewest_steps, 1.0 / ($f * [max_step [dict get $guesses $code]]))}]
            incr oscillating
        }
        if {$band == [lindex $bands 0]} {
            dict set vdac_mv $code [expr {1e3 * [dict get $points $code vdac]}]
        }
        if {$band == [lindex $bands end] && $code == [lindex $codes end]} {
            set ring_mw [dict get $points $code ring_mw]
        }
    }
}

# FIGURES
foreach band $bands {
    foreach code $codes {
        if {[dict exists $frequency $band $code]} {
            spice::figure f_b${band}_c$code [format %.4f [dict get $frequency $band $code]]
        }
    }
}
spice::figure bands_oscillating $oscillating
if {[llength $duties] > 0} {
    spice::figure duty_min_pct [format %.2f [tcl::mathfunc::min {*}$duties]]
    spice::figure duty_max_pct [format %.2f [tcl::mathfunc::max {*}$duties]]
}
spice::figure vdac_mv_0 [format %.2f [dict get $vdac_mv 0]]
spice::figure vdac_mv_1023 [format %.2f [dict get $vdac_mv 1023]]
spice::figure ring_mw_b7_c1023 [format %.3f $ring_mw]
spice::figure steps $steps
spice::figure cpu_s [format %.1f $cpu]
spice::figure reruns $reruns

set expected [expr {[llength $bands] * [llength $codes]}]
if {$oscillating < $expected} {
    puts stderr "vco: [expr {$expected - $oscillating}] of $expected points show no four full cycles in their window"
    exit 1
}

# A point above the guess gets fewer than 50 steps a cycle.
spice::figure fewest_steps_per_cycle [format %.1f $fewest_steps]
if {$fewest_steps < 50} {
    puts stderr "vco: a point ran above 1.2 times its guess"
    exit 1
}

set top [lindex $codes end]
set bottom [lindex $codes 0]
foreach band $bands {
    set slope [measure::slope $bottom [dict get $frequency $band $bottom] $top [dict get $frequency $band $top]]
    spice::figure k_mhz_per_lsb_b$band [format %.4f [expr {1e3 * $slope}]]
}

# Overlap of band b with band b+1, as a share of band b's span.
set bottoms [lmap band $bands {dict get $frequency $band $bottom}]
set tops [lmap band $bands {dict get $frequency $band $top}]
if {[catch {measure::band_overlap_pct $bottoms $tops} overlap]} {
    puts stderr "vco: $overlap"
    exit 1
}
spice::figure f_low_ghz [format %.4f [dict get $frequency [lindex $bands 0] $bottom]]
spice::figure f_high_ghz [format %.4f [dict get $frequency [lindex $bands end] $top]]
spice::figure overlap_pct [format %.2f $overlap]
