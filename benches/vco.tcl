source [file join [file dirname [info script]] .. tcl spice.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl ringdeck.tcl]

set dir [spice::run_dir]
set vdd [spice::vdd]

set codes $ringdeck::codes
set bands {0 1 2 3 4 5 6 7}
set seeds {1 2 3 4 5 6 7 8}

# TIMING
# The first guess is a plane that the points of all three corners fit within
# 8 % (0.92 to 1.05 times it at typical and fast, 0.94 to 1.08 at slow). Where a
# point falls outside the bounds, as at crossed corners, its band runs once
# more with the measured frequencies as the guesses.
set ringdeck::plane {1.779e9 0.412e9 0.633e6}

# RUNS
# A point with at least two edges but outside the guess bounds gets its
# measured frequency as the next guess, and its band runs once more. Returns
# the points and the guesses they ran with.
proc run_points {band guesses name {reference 10u}} {
    global steps cpu reruns
    set points [ringdeck::run_band $band $guesses $name $reference]
    set again 0
    dict for {code guess} $guesses {
        set rising [dict get $points $code rising]
        if {[llength $rising] < 2 || ![dict get $points $code swing]} {continue}
        set f [measure::frequency $rising]
        if {[llength $rising] < 5 || 1.0 / ($f * [ringdeck::max_step $guess]) < 50} {
            dict set guesses $code $f
            set again 1
        }
    }
    if {$again} {
        set steps [expr {$steps + [dict get $points steps]}]
        set cpu [expr {$cpu + [dict get $points cpu]}]
        incr reruns
        set points [ringdeck::run_band $band $guesses $name $reference]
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
        dict set guesses $code [ringdeck::first_guess $band $code]
    }
    lassign [run_points $band $guesses band$band] points guesses

    foreach code $codes {
        if {[oscillates $points $code]} {
            set rising [dict get $points $code rising]
            set f [measure::frequency $rising]
            dict set frequency $band $code [expr {$f / 1e9}]
            lappend duties [measure::duty $rising [dict get $points $code falling]]
            set fewest_steps [expr {min($fewest_steps, 1.0 / ($f * [ringdeck::max_step [dict get $guesses $code]]))}]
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
    lappend lines {*}[ringdeck::circuit $band $code $reference 0]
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
# The bias errors of a seed move its whole ring current, by 0.78 to 1.37 times
# at the band edges at typical, so its band 0 at code 0 and its bands 6 and 7
# at code 1023 can lie past the nominal curve. Two more points with the
# reference current at 0.8 and 1.5 times its value stretch the curve over
# them, and a seed beyond it fails.
set ends [list [list $first $bottom 8u] [list $last $top 15u]]
set end_dc [run_nominal_dc $ends "klu noopiter" {{} {}}]
set curve_currents {}
set curve_frequencies {}
foreach point $ends scale {0.8 1.5} {
    lassign $point band code reference
    set name end_b${band}_c$code
    lassign [run_points $band [dict create $code [expr {$scale * [ringdeck::first_guess $band $code]}]] $name $reference] \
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
