source [file join [file dirname [info script]] .. tcl spice.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]

set dir [spice::run_dir]
set vdd [spice::vdd]

set codes {0 512 1023}
set bands {0 1 2 3 4 5 6 7}
set controls [concat {row0 row1 row2 row3} {col0 col1 col2 col3 col4 col5 col6 col7} {lsb0 lsb1 lsb2 lsb3 lsb4}]
set seeds {1 2 3 4 5 6 7 8}

# TIMING
# Every point is its own transient from the DC operating point, so the DAC holds
# its code from the start and only the ring has to settle after its kick. The
# time step and the window follow a guess of the point's frequency: at least 50
# steps a cycle up to 1.2 times the guess, and five cycles at 0.8 times it. The
# first guess is a plane that the points of all three corners fit within 8 %
# (0.92 to 1.05 times it at typical and fast, 0.94 to 1.08 at slow). Where a
# point falls outside the bounds, as at crossed corners, its band runs once
# more with the measured frequencies as the guesses.
set start 1.0e-9
set low_factor 0.8
set high_factor 1.2

proc first_guess {band code} {
    return [expr {1.779e9 + 0.412e9 * $band + 0.633e6 * $code}]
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

# CIRCUIT
# The oscillator with its DAC, bias and loads, with the logic lines set to one
# band and code. Without the buffer, ib_cml gets the diode that the buffer puts
# on it.
proc circuit {band code {buffer 1} {reference 10u}} {
    global controls vdd
    set lines [list ".include spice/dac.spice" ".include spice/vco.spice"]
    lappend lines "Vsupply vdd 0 {vdd}" "Vring vdd_ring 0 {vdd}"

    # bias from the reference
    lappend lines "Ireference 0 iref $reference"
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
    if {!$buffer} {
        lappend lines "Nload_ib_cml ib_cml ib_cml 0 0 nmos_lvt l=40n nfin=2"
    } else {
        lappend lines "Xbuffer outp outn pd ib_cml clock vdd 0 cml2cmos"

        # next stages: the div2 clock gates and the dcc_trim input inverter
        lappend lines "Ndivider_p divider clock vdd vdd pmos_lvt l=20n nfin=2"
        lappend lines "Ndivider_n divider clock 0 0 nmos_lvt l=20n nfin=2"
        lappend lines "Ntrim_p trim clock vdd vdd pmos_lvt l=20n nfin=4"
        lappend lines "Ntrim_n trim clock 0 0 nmos_lvt l=20n nfin=4"
        lappend lines "Cdivider divider 0 1f" "Ctrim trim 0 2f"
    }

    # The DAC's cold operating point fails at code 1023 at the fast corner. A
    # 1 GOhm shunt on every node lets it converge, and moves the frequencies at
    # typical by 0.11 %. The DC runs keep it, so that they match the transients.
    lappend lines ".option rshunt=1e9"
    return $lines
}

# TRANSIENT DECK
# One deck for each band runs one transient for each code, with the code lines
# altered in between.
proc deck {band guesses name reference} {
    global controls vdd
    set codes [dict keys $guesses]
    set lines [list "vco band $band at codes [join $codes {, }], reference $reference"]
    lappend lines [spice::preamble]
    lappend lines {*}[circuit $band [lindex $codes 0] 1 $reference]

    # The ring would sit at its balanced operating point without a kick. One
    # node is enough. Holding stage1_p at 0 V as well failed the operating point
    # at band 7, slow and cold.
    lappend lines ".ic v(xvco.stage1_n)=[expr {$vdd / 2}]"

    lappend lines ".control"
    lappend lines "set wr_singlescale" "set wr_vecnames" "set numdgt=9"
    dict for {code guess} $guesses {
        foreach line $controls level [levels $code] {
            lappend lines "alter V$line dc = [expr {$level * $vdd}]"
        }
        set step [format %.4g [max_step $guess]]
        lappend lines "tran $step [format %.5g [stop_time $guess]] 0 $step"
        lappend lines [spice::statistics_lines]
        lappend lines "let ring_current = -i(Vring)"
        lappend lines "wrdata ${name}_code$code.txt v(clock) v(vdac) ring_current"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# RUNS
# Runs one band and returns, for each code, the rising and falling edges of the
# buffer output in the window, whether it swung rail to rail, the mean of vdac
# and the mean power of the ring.
proc run_band {band guesses name reference} {
    global dir vdd start
    set path [file join $dir $name.sp]
    spice::write_file $path [deck $band $guesses $name $reference]
    set result [spice::run $path]
    # ngspice counts the points of all the transients together.
    set counts [regexp -all -inline {Transient timepoints\s*=\s*[0-9]+} [dict get $result log]]
    set points [dict create steps [lindex $counts end end] cpu [dict get $result cpu]]

    dict for {code guess} $guesses {
        set table [spice::read_table [file join $dir ${name}_code$code.txt]]
        set times [spice::column $table time]
        set clock [spice::column $table v(clock)]
        set from $start
        set to [stop_time $guess]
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

# A point with at least two edges but outside the guess bounds gets its
# measured frequency as the next guess, and its band runs once more. Returns
# the points and the guesses they ran with.
proc run_points {band guesses name {reference 10u}} {
    global steps cpu reruns
    set points [run_band $band $guesses $name $reference]
    set again 0
    dict for {code guess} $guesses {
        set rising [dict get $points $code rising]
        if {[llength $rising] < 2 || ![dict get $points $code swing]} {continue}
        set f [measure::frequency $rising]
        if {[llength $rising] < 5 || 1.0 / ($f * [max_step $guess]) < 50} {
            dict set guesses $code $f
            set again 1
        }
    }
    if {$again} {
        set steps [expr {$steps + [dict get $points steps]}]
        set cpu [expr {$cpu + [dict get $points cpu]}]
        incr reruns
        set points [run_band $band $guesses $name $reference]
    }
    set steps [expr {$steps + [dict get $points steps]}]
    set cpu [expr {$cpu + [dict get $points cpu]}]
    return [list $points $guesses]
}

proc oscillates {points code} {
    return [expr {[llength [dict get $points $code rising]] >= 5 && [dict get $points $code swing]}]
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
    lassign [run_points $band $guesses band$band] points guesses

    foreach code $codes {
        if {[oscillates $points $code]} {
            set rising [dict get $points $code rising]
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

# Run cost, printed on every way out.
proc finish {status {message ""}} {
    global steps reruns cpu
    spice::figure steps $steps
    spice::figure reruns $reruns
    spice::figure cpu_s [format %.1f $cpu]
    if {$message ne ""} {
        puts stderr "vco: $message"
    }
    exit $status
}

set expected [expr {[llength $bands] * [llength $codes]}]
if {$oscillating < $expected} {
    finish 1 "[expr {$expected - $oscillating}] of $expected points show no four full cycles in their window"
}

# A point above the guess gets fewer than 50 steps a cycle.
spice::figure fewest_steps_per_cycle [format %.1f $fewest_steps]
if {$fewest_steps < 50} {
    finish 1 "a point ran above 1.2 times its guess"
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
    finish 1 $overlap
}
spice::figure f_low_ghz [format %.4f [dict get $frequency [lindex $bands 0] $bottom]]
spice::figure f_high_ghz [format %.4f [dict get $frequency [lindex $bands end] $top]]
spice::figure overlap_pct [format %.2f $overlap]

if {[spice::corner] ne "typical"} {
    finish 0
}

# MISMATCH SEEDS
# A transient for every band edge of every seed would cost about an hour. Each
# seed's band edges are DC operating points instead, and the ring's supply
# current at each is read as a frequency off the curve of frequency against the
# same DC current that the nominal points give. The replica holds the swing, so
# frequency follows the tail current. A die's own replica and tail errors move
# its frequency at a given current by nearly the same factor in every band, so
# its overlap and order are read right but not its absolute frequencies.

# A DC deck at one band and code, with an optional starting guess. It prints
# the ring's supply current and, on request, writes every node voltage.
proc dc_deck {title preamble band code reference options guess dump} {
    set lines [list $title $preamble]
    lappend lines {*}[circuit $band $code 0 $reference]
    lappend lines ".option $options"
    if {[dict size $guess] > 0} {
        lappend lines [spice::nodeset_lines $guess]
    }
    lappend lines ".control" "set numdgt=12" "op"
    if {$dump ne ""} {
        lappend lines "print all > $dump"
    }
    lappend lines "let ring_current = -i(Vring)" "print ring_current"
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc ring_current {result} {
    return [measure::printed_value [dict get $result log] ring_current]
}

# The CML-to-CMOS buffer hangs on the ring through capacitors and draws nothing
# from the ring's supply, so the DC decks leave it out. While the ring rests,
# the buffer's self-biased inverters sit at their trip points, and mismatch
# tips them and their loads one way or the other, which Newton could not follow
# from a nominal start.
#
# From a cold start Newton fails on this deck and ngspice falls back to gmin
# stepping. With the default sparse solver that took 500 iterations an op, and
# at band 5 and code 1023 it never converged, so cold points use KLU and go
# straight to gmin stepping. The other bands start from band 0 with their band
# lines moved, and each seed's point starts from the same nominal point, which
# takes about ten iterations. Nodes that an ideal source holds stay out of a
# guess, because a nodeset on them stalled Newton.
proc free_nodes {nodes} {
    return [dict filter $nodes script {name value} {
        expr {$name ni {vdd vdd_ring filter} && ![string match *_drive $name]}
    }]
}

# A solved point's nodes moved to another band: the band lines and their
# buffers at their new levels, and each leg either off or at the levels of the
# tail bias and the ib diode's foot, which its switch and resistor share.
proc band_guess {nodes band} {
    global vdd
    foreach bit {0 1 2} {
        set level [expr {($band >> $bit) & 1}]
        dict set nodes band$bit [expr {$level * $vdd}]
        dict set nodes xdrive_band$bit.an [expr {(1 - $level) * $vdd}]
        dict set nodes xvco.xbias.leg$bit [expr {$level * [dict get $nodes xvco.tail_bias]}]
        dict set nodes xvco.xbias.foot$bit [expr {$level * [dict get $nodes xvco.xbias.ib_foot]}]
    }
    return $nodes
}

# Nominal DC points, each a list of band, code and reference current. Returns
# a dict from the point to its ring current and its free nodes.
proc run_nominal_dc {points options guesses} {
    global dir dc_cpu
    set decks {}
    foreach point $points guess $guesses {
        lassign $point band code reference
        set name [file join $dir dc nominal_b${band}_c${code}_$reference]
        spice::write_file $name.sp [dc_deck "vco DC band $band code $code reference $reference" [spice::preamble] \
            $band $code $reference $options $guess $name.op]
        lappend decks $name.sp
    }
    set solved [dict create]
    foreach point $points deck $decks result [spice::run_all $decks] {
        set dc_cpu [expr {$dc_cpu + [dict get $result cpu]}]
        dict set solved $point [dict create current [ring_current $result] \
            nodes [free_nodes [spice::read_operating_point [file rootname $deck].op]]]
    }
    return $solved
}

set dc_cpu 0.0
file mkdir [file join $dir dc]
set first [lindex $bands 0]
set last [lindex $bands end]
set nominal_dc [run_nominal_dc [list [list $first $bottom 10u] [list $first $top 10u]] "klu noopiter" {{} {}}]
set points {}
set guesses {}
foreach band [lrange $bands 1 end] {
    foreach code [list $bottom $top] {
        lappend points [list $band $code 10u]
        lappend guesses [band_guess [dict get $nominal_dc [list $first $code 10u] nodes] $band]
    }
}
set nominal_dc [dict merge $nominal_dc [run_nominal_dc $points klu $guesses]]

# CURVE ENDS
# The bias errors of a seed move its whole ring current by up to a quarter, so
# its band 0 at code 0 and its bands 6 and 7 at code 1023 can lie past the
# nominal curve. Two more points with the reference current at 0.8 and 1.3
# times its value stretch the curve over them, and a seed beyond it fails.
set ends [list [list $first $bottom 8u] [list $last $top 13u]]
set end_dc [run_nominal_dc $ends "klu noopiter" {{} {}}]
set curve_currents {}
set curve_frequencies {}
foreach point $ends scale {0.8 1.3} {
    lassign $point band code reference
    set name end_b${band}_c$code
    lassign [run_points $band [dict create $code [expr {$scale * [first_guess $band $code]}]] $name $reference] \
        end_points end_guesses
    if {![oscillates $end_points $code]} {
        finish 1 "band $band at code $code with a reference of $reference shows no four full cycles"
    }
    set f [measure::frequency [dict get $end_points $code rising]]
    spice::figure f_${name}_ghz [format %.4f [expr {$f / 1e9}]]
    lappend curve_currents [dict get $end_dc $point current]
    lappend curve_frequencies [expr {$f / 1e9}]
}
foreach band $bands {
    foreach code [list $bottom $top] {
        lappend curve_currents [dict get $nominal_dc [list $band $code 10u] current]
        lappend curve_frequencies [dict get $frequency $band $code]
    }
}

# SEEDS
set decks {}
foreach seed $seeds {
    set preamble [spice::seeded_preamble $seed [file join $dir dc]]
    foreach band $bands {
        foreach code [list $bottom $top] {
            set name [file join $dir dc seed${seed}_b${band}_c$code.sp]
            spice::write_file $name [dc_deck "vco DC seed $seed band $band code $code" $preamble $band $code 10u \
                klu [dict get $nominal_dc [list $band $code 10u] nodes] ""]
            lappend decks $name
        }
    }
}
set results [spice::run_all $decks]
foreach result $results {
    set dc_cpu [expr {$dc_cpu + [dict get $result cpu]}]
}
set cpu [expr {$cpu + $dc_cpu}]
spice::figure dc_cpu_s [format %.1f $dc_cpu]

# Each seed's band edges also go to a table in the run folder.
set table [list "seed band code ring_current_a f_ghz"]
set overlaps {}
set in_order 1
foreach seed $seeds {
    set edges [dict create]
    foreach band $bands {
        foreach code [list $bottom $top] {
            set results [lassign $results result]
            set current [ring_current $result]
            if {[catch {measure::frequency_at_current $curve_currents $curve_frequencies $current 0} f]} {
                finish 1 "seed $seed, band $band, code $code: $f"
            }
            dict set edges $code $band $f
            lappend table [format "%d %d %d %.6e %.5f" $seed $band $code $current $f]
        }
    }
    set seed_bottoms [dict values [dict get $edges $bottom]]
    set seed_tops [dict values [dict get $edges $top]]
    set order [measure::bands_in_order $seed_bottoms $seed_tops]
    if {[catch {measure::band_overlap_pct $seed_bottoms $seed_tops} seed_overlap]} {
        finish 1 "seed $seed: $seed_overlap"
    }
    spice::figure overlap_seed${seed}_pct [format %.2f $seed_overlap]
    spice::figure bands_in_order_seed$seed $order
    lappend overlaps $seed_overlap
    set in_order [expr {$in_order && $order}]
}
spice::write_file [file join $dir seed_band_edges.txt] "[join $table \n]\n"
spice::figure overlap_seeds_pct [format %.2f [tcl::mathfunc::min {*}$overlaps]]
spice::figure bands_in_order $in_order
finish 0
