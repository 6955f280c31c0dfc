package require Tcl 8.6

namespace eval ringdeck {
    variable codes {0 512 1023}
    variable controls {row0 row1 row2 row3 col0 col1 col2 col3 col4 col5 col6 col7 lsb0 lsb1 lsb2 lsb3 lsb4}
    variable start 1.0e-9
    variable low_factor 0.8
    variable high_factor 1.2
    variable cycles 5
    variable steps 50
    namespace export levels first_guess max_step stop_time deck run_band
}

# TIMING
# Every point is its own transient from the DC operating point, so the DAC holds
# its code from the start and only the ring has to settle after its kick. The
# time step and the window follow a guess of the point's frequency: a number of
# steps a cycle (50 unless set) up to 1.2 times the guess, and a number of
# cycles (five unless set) at 0.8 times it. The first guess is a plane fitted to the typical corner.
# Points run 0.85 to 1.14 times it at slow and 0.95 to 1.04 at fast.
proc ringdeck::first_guess {band code} {
    return [expr {1.66e9 + 0.545e9 * $band + 0.653e6 * $code}]
}

proc ringdeck::max_step {guess} {
    variable high_factor
    variable steps
    return [expr {1.0 / ($steps * $high_factor * $guess)}]
}

proc ringdeck::stop_time {guess} {
    variable start
    variable low_factor
    variable cycles
    return [expr {$start + double($cycles) / ($low_factor * $guess)}]
}

# CODE TO CONTROL LEVELS
# Levels (0 or 1) of row0..row3, col0..col7 and lsb0..lsb4, as the logic decodes them.
proc ringdeck::levels {code} {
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

# CIRCUIT
# The DAC, the oscillator with its replica bias and the CML-to-CMOS buffer, fed
# by the bias block, with every logic line through a kit buffer from a source
# named V<line> and the first stages of div2 and dcc_trim on the clock.
proc ringdeck::circuit {band code} {
    variable controls
    set vdd [spice::vdd]
    set lines {}
    lappend lines ".include spice/dac.spice" ".include spice/vco.spice"
    lappend lines "Vsupply vdd 0 {vdd}" "Vring vdd_ring 0 {vdd}"

    # bias from the reference
    lappend lines "Ireference 0 iref 10u"
    lappend lines "Xbias iref pd pd ib_cp ib_buf ib_cmp1 ib_cmp2 ib_dac ib_vco ib_cml vdd 0 bias"
    foreach name {ib_cp ib_buf ib_cmp1 ib_cmp2} {
        lappend lines "Nload_$name $name $name 0 0 nmos_lvt l=40n nfin=2"
    }

    # logic lines through kit buffers
    foreach name $controls level [levels $code] {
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
    return $lines
}

# DECK
# One deck for each band runs one transient for each code, with the code lines
# altered in between. Vectors named in extra are written beside the usual ones.
proc ringdeck::deck {band guesses {codes {}} {extra {}}} {
    variable controls
    if {$codes eq {}} {
        set codes $ringdeck::codes
    }
    set vdd [spice::vdd]
    set lines [list "vco band $band at codes [join $codes {, }]"]
    lappend lines [spice::preamble]
    lappend lines {*}[circuit $band [lindex $codes 0]]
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
        lappend lines [join [concat "wrdata band${band}_code$code.txt v(clock) v(vdac) ring_current" $extra]]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# RUNS
# write_band writes one band's deck into the run folder and returns its path;
# read_band reads the finished run and returns, for each code, the rising and
# falling edges of the buffer output in the window, whether it swung rail to
# rail, the mean of vdac and the mean power of the ring.
proc ringdeck::write_band {band guesses {codes {}} {extra {}}} {
    set path [file join [spice::run_dir] band$band.sp]
    spice::write_file $path [deck $band $guesses $codes $extra]
    return $path
}

proc ringdeck::read_band {band guesses result {codes {}}} {
    variable start
    if {$codes eq {}} {
        set codes $ringdeck::codes
    }
    set dir [spice::run_dir]
    set vdd [spice::vdd]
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

proc ringdeck::run_band {band guesses {codes {}}} {
    set path [write_band $band $guesses $codes]
    return [read_band $band $guesses [spice::run $path] $codes]
}
