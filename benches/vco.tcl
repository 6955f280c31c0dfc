source [file join [file dirname [info script]] .. tcl spice.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]

set dir [spice::run_dir]
set vdd [spice::vdd]

set codes {0 512 1023}
set bands {0 1 2 3 4 5 6 7}
set controls [concat {row0 row1 row2 row3} {col0 col1 col2 col3 col4 col5 col6 col7} {lsb0 lsb1 lsb2 lsb3 lsb4}]

# TIMING
# Every point is its own transient from the DC operating point, so the DAC holds
# its code from the start and only the ring has to settle after its kick. The
# time step and the window follow a guess of the point's frequency: at least 50
# steps a cycle up to 1.2 times the guess, and five cycles at 0.8 times it. The
# first guess is a plane fitted to the typical corner. Points run 0.85 to 1.14
# times it at slow and 0.95 to 1.04 at fast. Where a point falls outside the
# bounds, as at crossed corners, its band runs once more with the measured
# frequencies as the guesses.
set start 1.0e-9
set low_factor 0.8
set high_factor 1.2

proc first_guess {band code} {
    return [expr {1.66e9 + 0.545e9 * $band + 0.653e6 * $code}]
}
proc max_step {guess} {
    global high_factor
    return [expr {1.0 / (50 * $high_factor * $guess)}]
}
proc stop_time {guess} {
    global start low_factor
    return [expr {$start + 5.0 / ($low_factor * $guess)}]
}

# CODE TO CONTROL LEVELS
proc levels {code} {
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

# DECK
# One deck for each band runs one transient for each code, with the code lines
# altered in between.
proc deck {band guesses} {
    global controls codes vdd
    set lines [list "vco band $band at codes [join $codes {, }]"]
    lappend lines [spice::preamble]
    lappend lines ".include spice/dac.spice" ".include spice/vco.spice"
    lappend lines "Vsupply vdd 0 {vdd}" "Vring vdd_ring 0 {vdd}"

    # bias from the reference
    lappend lines "Ireference 0 iref 10u"
    lappend lines "Xbias iref pd pd ib_cp ib_buf ib_cmp1 ib_cmp2 ib_dac ib_vco ib_cml vdd 0 bias"
    foreach name {ib_cp ib_buf ib_cmp1 ib_cmp2} {
        lappend lines "Nload_$name $name $name 0 0 nmos_lvt l=40n nfin=2"
    }

    # logic lines through kit buffers
    foreach name $controls level [levels [lindex $codes 0]] {
        lappend lines "V$name ${name}_drive 0 [expr {$level * $vdd}]"
    }
    foreach name {hold pd} {
        lappend lines "V$name ${name}_drive 0 0"
    }
    foreach bit {0 1 2} {
        lappend lines "Vband$bit band${bit}_drive 0 [expr {(($band >> $bit) & 1) * $vdd}]"
    }
    foreach name [concat $controls {hold pd band0 band1 band2}] {
        lappend lines "Xdrive_$name 0 vdd ${name}_drive $name BUFx2_ASAP7_75t_R"
    }

    # DAC, oscillator and buffer
    lappend lines "Vfilter filter 0 0.3" "Rfilter filter vf 10k" "Cfilter vf 0 1p"
    lappend lines "Xdac [join $controls] hold ib_dac vf vdac idac vdd 0 dac"
    lappend lines "Xvco idac band0 band1 band2 pd ib_vco outp outn vdd_ring 0 vco"
    lappend lines "Xbuffer outp outn pd ib_cml clock vdd 0 cml2cmos"

    # next stages: the div2 clock gates and the dcc_trim input inverter
    lappend lines "Ndivider_p divider clock vdd vdd pmos_lvt l=20n nfin=2"
    lappend lines "Ndivider_n divider clock 0 0 nmos_lvt l=20n nfin=2"
    lappend lines "Ntrim_p trim clock vdd vdd pmos_lvt l=20n nfin=4"
    lappend lines "Ntrim_n trim clock 0 0 nmos_lvt l=20n nfin=4"
    lappend lines "Cdivider divider 0 1f" "Ctrim trim 0 2f"

    # The ring would sit at its balanced operating point without a kick. One
    # node is enough. Holding stage1_p at 0 V as well failed the operating point
    # at band 7, slow and cold.
    lappend lines ".ic v(xvco.stage1_n)=[expr {$vdd / 2}]"

    # The DAC's cold operating point fails at code 1023 at the fast corner. A
    # 1 GOhm shunt on every node lets it converge, and moves the frequencies at
    # typical by 0.11 % at most.
    lappend lines ".option rshunt=1e9"

    lappend lines ".control"
    lappend lines "set wr_singlescale" "set wr_vecnames" "set numdgt=9"
    foreach code $codes {
        foreach name $controls level [levels $code] {
            lappend lines "alter V$name dc = [expr {$level * $vdd}]"
        }
        set guess [dict get $guesses $code]
        set step [format %.4g [max_step $guess]]
        lappend lines "tran $step [format %.5g [stop_time $guess]] 0 $step"
        lappend lines [spice::statistics_lines]
        lappend lines "let ring_current = -i(Vring)"
        lappend lines "wrdata band${band}_code$code.txt v(clock) v(vdac) ring_current"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# RUNS
# Runs one band and returns, for each code, the rising and falling edges of the
# buffer output in the window, whether it swung rail to rail, the mean of vdac
# and the mean power of the ring.
proc run_band {band guesses} {
    global dir codes vdd start
    set path [file join $dir band$band.sp]
    spice::write_file $path [deck $band $guesses]
    set result [spice::run $path]
    # ngspice counts the points of all three transients together.
    set counts [regexp -all -inline {Transient timepoints\s*=\s*[0-9]+} [dict get $result log]]
    set points [dict create steps [lindex $counts end end] cpu [dict get $result cpu]]

    foreach code $codes {
        set table [spice::read_table [file join $dir band${band}_code$code.txt]]
        set times [spice::column $table time]
        set clock [spice::column $table v(clock)]
        set from $start
        set to [stop_time [dict get $guesses $code]]
        lassign [measure::window $times $clock $from $to] window_times window_clock
        set rising [measure::edges $window_times $window_clock [expr {$vdd / 2}] rise [expr {0.3 * $vdd}]]
        set falling [measure::edges $window_times $window_clock [expr {$vdd / 2}] fall [expr {0.3 * $vdd}]]
        set swing [measure::full_swing $window_clock [expr {0.1 * $vdd}] [expr {0.9 * $vdd}]]
        set vdac [measure::window_mean $times [spice::column $table v(vdac)] $from $to]
        set ring [measure::window_mean $times [spice::column $table ring_current] $from $to]
        dict set points $code [dict create rising $rising falling $falling swing $swing \
            vdac $vdac ring_mw [expr {1e3 * $vdd * $ring}]]
    }
    return $points
}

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
