source [file join [file dirname [info script]] .. tcl spice.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl static_phase.tcl]

set dir [spice::run_dir]
set vdd [spice::vdd]
set corner [spice::corner]

# LOCK POINT
# The ring's gain enters only through the code at which the loop locks. The
# code that brings the mode's band to its target sets vdac, and vf settles at
# vdac plus the comparator's offset. In lock the mean charge into vf is zero
# whatever the gain, so the gain does not scale the error. Band frequencies at
# codes 0, 512 and 1023 and vdac at codes 0 and 1023 are the vco bench's
# figures at each corner (schematic, no mismatch).
set plan {
    typical {ghz 3.5 band 3 icp 1 f_ghz {3.2708 3.6463 4.0093} vdac_mv {196.26 424.83}}
    slow    {ghz 4.0 band 4 icp 1 f_ghz {3.8316 4.0790 4.2963} vdac_mv {231.64 477.03}}
    fast    {ghz 3.0 band 2 icp 1 f_ghz {2.6094 2.9374 3.2714} vdac_mv {172.28 373.28}}
}
if {![dict exists $plan $corner]} {
    puts stderr "pfdcp: no lock point for corner '$corner'"
    exit 1
}
set target [dict get $plan $corner]
set icp [dict get $target icp]
if {[catch {static_phase::lock_code {0 512 1023} [dict get $target f_ghz] [dict get $target ghz]} lock_code]} {
    puts stderr "pfdcp: $lock_code"
    exit 1
}
lassign [dict get $target vdac_mv] vdac_low vdac_high
set vf_lock [expr {1e-3 * ($vdac_low + ($vdac_high - $vdac_low) * $lock_code / 1023.0)}]

set seeds {1 2 3 4 5 6 7 8}

# TIMING
# The operating point is taken with the core asleep, because the pump's servo
# has no operating point of its own on some seeds. sleep falls with ref held
# high, so the comparator's latch stays in precharge, and the pump's servo
# settles from its power-down state before ref starts.
set period 4e-9
set edge 20e-12
set release 0.2e-9
set first_fall 100e-9
set warm_cycles 1                 ;# an auto-zero cycle before the PFD is enabled
set boundary_lead 1e-9            ;# a cycle's charge runs from 1 ns before its ref edge to 1 ns before the next
set vdac_delay 0.5e-9             ;# vdac steps this long after the ref edge, as the DAC does
set tmax 200e-12

# Each measured cycle has its own fb skew and its own vf - vdac. The pump's
# charge in a cycle depends a little on the skew of the cycle before, so the
# skews rise in small steps, as a locked loop's would, across the zero-charge
# point of every seed so far. The ladder of vf - vdac spans the comparator's
# offset, finer where offsets are most likely, in an order of its own.
set skews_ps {-21 -18 -15 -12 -9 -6 -3 0 3 6 9 12 15 18 21}
set ladder_mv {15 12 9 -6 -4.5 -3 -1.5 0 1.5 3 4.5 6 -9 -12 -15}

proc pwl {points} {
    return [join [lmap value $points {format %.6g $value}]]
}

proc first_rise {} {
    global first_fall period
    return [expr {$first_fall + $period / 2}]
}

proc rise_time {cycle} {
    global period
    return [expr {[first_rise] + $cycle * $period}]
}

# DECK
proc deck {seed vf_lock} {
    global dir vdd period edge release first_fall warm_cycles vdac_delay skews_ps ladder_mv icp boundary_lead tmax

    set measured [llength $ladder_mv]
    set cycles [expr {$warm_cycles + $measured}]
    set stop [expr {[rise_time $cycles] - $boundary_lead + 0.2e-9}]
    set enable_at [expr {[rise_time [expr {$warm_cycles - 1}]] + $period / 2 + 0.5e-9}]

    # ref and fb start high and fall together at first_fall
    set ref_points [list 0 $vdd $first_fall $vdd [expr {$first_fall + $edge}] 0]
    set fb_points $ref_points
    set vdac_points [list 0 $vf_lock]
    for {set k 0} {$k < $cycles} {incr k} {
        set start [rise_time $k]
        set skew 0.0
        set step 0.0
        set index [expr {$k - $warm_cycles}]
        if {$index >= 0} {
            set skew [expr {1e-12 * [lindex $skews_ps $index]}]
            set step [expr {1e-3 * [lindex $ladder_mv $index]}]
        }
        foreach name {ref fb} offset [list 0 $skew] {
            set rise [expr {$start + $offset}]
            set fall [expr {$rise + $period / 2}]
            lappend ${name}_points $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0
        }
        set at [expr {$start + $vdac_delay}]
        lappend vdac_points $at [lindex $vdac_points end] [expr {$at + $edge}] [expr {$vf_lock - $step}]
    }

    set folder [file join $dir seed$seed]
    set lines [list "pfd, pump and tracking comparator, seed $seed"]
    lappend lines [spice::seeded_preamble $seed $folder]
    lappend lines "Vsupply vdd 0 {vdd}"
    lappend lines "Ireference 0 iref 10u"

    # logic lines through kit buffers
    set static [dict create pd 0 az_en 1 hold 0 icp0 [expr {$icp & 1}] icp1 [expr {($icp >> 1) & 1}]]
    dict for {name level} $static {
        lappend lines "V$name ${name}_drive 0 [expr {$level ? {{vdd}} : 0}]"
    }
    lappend lines "Vsleep sleep_drive 0 pwl(0 {vdd} [pwl [list $release]] {vdd} [pwl [list [expr {$release + $edge}]]] 0)"
    lappend lines "Ven en_drive 0 pwl(0 0 [pwl [list $enable_at]] 0 [pwl [list [expr {$enable_at + $edge}]]] {vdd})"
    lappend lines "Vref ref_drive 0 pwl([pwl $ref_points])"
    lappend lines "Vfb fb_drive 0 pwl([pwl $fb_points])"
    foreach name [concat [dict keys $static] {sleep en ref fb}] {
        lappend lines "Xdrive_$name 0 vdd ${name}_drive $name BUFx2_ASAP7_75t_R"
    }

    # bias, with the outputs that feed no block here ending in diodes
    lappend lines "Xbias iref sleep pd ib_cp ib_buf ib_cmp1 ib_cmp2 ib_dac ib_vco ib_cml vdd 0 bias"
    foreach name {ib_cmp2 ib_dac ib_vco ib_cml} {
        lappend lines "Nload_$name $name $name 0 0 nmos_lvt l=40n nfin=2"
    }

    # phase path and comparator as the core wires them, each tap on vf through
    # its own zero-volt probe
    lappend lines "Xpfd ref fb en up upb dn dnb vdd 0 pfd"
    lappend lines "Xpump up upb dn dnb icp0 icp1 sleep ib_cp pump_vf dump vdd 0 cp"
    lappend lines "Xbuffer buffer_vf dump sleep ib_buf vdd 0 cp_buffer"
    lappend lines "Xfilter filter_vf 0 loop_filter"
    lappend lines "Xtrack comparator_vf vdac ref az_en sleep ib_cmp1 q vdd 0 comparator"
    lappend lines "Xhold hold vdac hold_vf vdd 0 hold_switch"
    foreach name {pump buffer comparator hold} {
        lappend lines "Vprobe_$name ${name}_vf vf 0"
    }
    lappend lines "Vprobe_filter vf filter_vf 0"
    lappend lines "Xq_load 0 vdd q q_logic BUFx2_ASAP7_75t_R"

    # vdac comes from the DAC's compare copy, a current into 12 kOhm
    lappend lines "Vdac vdac_source 0 pwl([pwl $vdac_points])"
    lappend lines "Rdac vdac_source vdac {12k*res_scale}"

    foreach name {iref ref fb en sleep up upb dn dnb vf dump vdac q ib_cp ib_buf ib_cmp1} {
        lappend lines "Cwire_$name $name 0 {wire_cap}"
    }

    # The comparator's output latch balances at its metastable point in the
    # operating point, and its later resolution can stop the run. A 10 kOhm
    # pull-up on qb until the release settles it with q low.
    lappend lines "Bsettle 0 xtrack.qb I = (time < [pwl [list $release]]) ? 1e-4 * ($vdd - V(xtrack.qb)) : 0"

    # vf and the filter's inner node are held at the lock point through the
    # operating point and until the release.
    foreach node {vf xfilter.zero} label {vf zero} {
        lappend lines "Bcharge_$label 0 $node I = (time < [pwl [list $release]]) ? 1.0 * ($vf_lock - V($node)) : 0"
    }

    # A step over 5 ps across a latch decision can let the latch fall the wrong
    # way or stop the run, and the pump's charge follows the edges that start
    # and end its pulses to within a picosecond only at steps of 1 ps, while at
    # 2.5 ps it strays by half a picosecond of skew from cycle to cycle. A
    # dummy source therefore puts a breakpoint every picosecond across the
    # pump pulse, every 5 ps across each decision and every 10 ps across the
    # comparator's phase changes.
    set windows {-10e-12 130e-12 1e-12  2.01e-9 2.16e-9 5e-12  2.16e-9 2.26e-9 10e-12}
    set marks {}
    for {set k -1} {$k < $cycles} {incr k} {
        foreach {from to spacing} $windows {
            if {$k < 0 && $from < 0.5 * $period} continue
            for {set t [expr {[rise_time $k] + $from}]} {$t < [rise_time $k] + $to} {set t [expr {$t + $spacing}]} {
                lappend marks $t
            }
        }
    }
    for {set t [expr {$enable_at - 10e-12}]} {$t < $enable_at + 150e-12} {set t [expr {$t + 5e-12}]} {
        lappend marks $t
    }

    # The bias outputs take about a nanosecond to wake, and a wide step across
    # it stops some seeds.
    foreach {from to spacing} {0 2e-9 20e-12  2e-9 5e-9 50e-12} {
        for {set t [expr {$release + $from}]} {$t < $release + $to} {set t [expr {$t + $spacing}]} {
            lappend marks $t
        }
    }
    set strobe {0 0}
    set level 0
    foreach t [lsort -real -unique $marks] {
        if {$t > [lindex $strobe end-1] + 1e-13} {
            lappend strobe $t [set level [expr {1 - $level}]]
        }
    }
    lappend lines "Vstrobe strobe 0 pwl([pwl $strobe])" "Rstrobe strobe 0 1k"

    # Gear integration, because the trapezoidal rule rings on the bias
    # reference's node at the wide steps between the edges.
    lappend lines ".option rshunt=1e9"
    set saved {v(ref) v(fb) v(vf) v(vdac) v(q) v(dump) v(xpump.sink_gate) i(vprobe_pump) i(vprobe_buffer)
        i(vprobe_comparator) i(vprobe_hold) i(vprobe_filter)}
    lappend lines ".tran 1p [pwl [list $stop]] 0 [pwl [list $tmax]]"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12" "run"
    lappend lines {*}[split [spice::statistics_lines] \n]
    lappend lines "wrdata [file join $folder cycles.txt] [join $saved]"
    lappend lines ".endc" ".end"

    set deck [file join $folder pfdcp.sp]
    spice::write_file $deck [join $lines \n]\n
    return $deck
}

# ANALYSIS
proc analyse {seed} {
    global dir vdd warm_cycles ladder_mv boundary_lead period
    set table [spice::read_table [file join $dir seed$seed cycles.txt]]
    set times [spice::column $table time]
    set column {}
    foreach name {v(ref) v(fb) v(vf) v(vdac) v(q) v(dump) v(xpump.sink_gate)} key {ref fb vf vdac q dump sink} {
        dict set column $key [spice::column $table $name]
    }
    set level [expr {$vdd / 2}]
    set hysteresis [expr {0.1 * $vdd}]
    set ref_edges [measure::edges $times [dict get $column ref] $level rise $hysteresis]
    set fb_edges [measure::edges $times [dict get $column fb] $level rise $hysteresis]
    set cycles [expr {$warm_cycles + [llength $ladder_mv]}]
    if {[llength $ref_edges] != $cycles || [llength $fb_edges] != $cycles} {
        error "seed $seed: [llength $ref_edges] ref and [llength $fb_edges] fb edges, not $cycles"
    }
    set ref_edges [lrange $ref_edges $warm_cycles end]
    set fb_edges [lrange $fb_edges $warm_cycles end]

    set boundaries [lmap t $ref_edges {expr {$t - $boundary_lead}}]
    lappend boundaries [expr {[lindex $ref_edges end] + $period - $boundary_lead}]
    set charges {}
    foreach name {pump buffer comparator hold filter} {
        dict set charges $name [static_phase::cycle_charges $times [spice::column $table i(vprobe_$name)] $boundaries]
    }

    # The filter must take what the taps give, less what the small capacitance
    # on vf keeps, so a missing or swapped probe shows here.
    foreach pump [dict get $charges pump] buffer [dict get $charges buffer] comparator [dict get $charges comparator] \
            hold [dict get $charges hold] filter [dict get $charges filter] {
        set taps [expr {$pump + $buffer + $comparator + $hold}]
        if {abs($taps - $filter) > 2e-18 + 0.02 * abs($filter)} {
            error "seed $seed: the taps give [expr {$taps * 1e15}] fC in a cycle and the filter takes [expr {$filter * 1e15}] fC"
        }
    }

    set vf [dict get $column vf]
    set vdac [dict get $column vdac]
    set cycle_lists [dict create skew {} charge_input {} decision_input {} decision {}]
    foreach ref $ref_edges fb $fb_edges {
        set fall [expr {$ref + $period / 2}]
        dict lappend cycle_lists skew [expr {$fb - $ref}]
        dict lappend cycle_lists charge_input [expr {[measure::value_at $times $vf [expr {$ref - 0.2e-9}]] \
                                                        - [measure::value_at $times $vdac [expr {$ref - 0.2e-9}]]}]
        dict lappend cycle_lists decision_input [expr {[measure::value_at $times $vf [expr {$fall - 0.1e-9}]] \
                                                          - [measure::value_at $times $vdac [expr {$fall - 0.1e-9}]]}]
        dict lappend cycle_lists decision [lindex [measure::sample_levels $times [dict get $column q] \
                                                        [list [expr {$fall + 1e-9}]] $level] 0]
    }
    dict set cycle_lists pump [dict get $charges pump]
    dict set cycle_lists comparator [dict get $charges comparator]
    dict set cycle_lists other [lmap buffer [dict get $charges buffer] hold [dict get $charges hold] {expr {$buffer + $hold}}]
    set figures [static_phase::seed_figures $cycle_lists]

    # The servo must have settled before the first measured cycle.
    set sink [dict get $column sink]
    set first [lindex $boundaries 0]
    set last [lindex $boundaries end]
    dict set figures sink_drift [expr {[measure::value_at $times $sink $last] - [measure::value_at $times $sink $first]}]
    dict set figures dump_error [expr {[measure::value_at $times [dict get $column dump] $first] \
                                           - [measure::value_at $times $vf $first]}]
    return $figures
}

# RUN
# A seed whose analysis fails still lets the others print, and the bench then
# exits non-zero naming it.
set cpu 0.0
set points 0
set figures [dict create]
set failures {}
if {[catch {
    set results [spice::run_all [lmap seed $seeds {deck $seed $vf_lock}]]
} message]} {
    puts stderr "pfdcp: $message"
    exit 1
}
foreach seed $seeds result $results {
    set cpu [expr {$cpu + [dict get $result cpu]}]
    incr points [dict get $result points]
    if {[catch {analyse $seed} values]} {
        lappend failures "seed $seed: $values"
    } else {
        dict set figures $seed $values
    }
}

# FIGURES
proc seed_values {name {scale 1e12}} {
    global figures
    set values [dict create]
    dict for {seed values_of_seed} $figures {
        dict set values $seed [expr {$scale * [dict get $values_of_seed $name]}]
    }
    return $values
}

if {[catch {
    if {[dict size $figures] == 0} {error "no seed gave figures"}
    foreach {name key scale} {
        static_phase_error_ps error 1e12
        comparator_share_ps comparator_share 1e12
        pump_error_ps pump_zero 1e12
        leakage_share_ps other_share 1e12
        comparator_offset_mv offset 1e3
    } {
        set values [seed_values $key $scale]
        dict for {seed value} $values {
            spice::figure ${name}_seed$seed [format %.3f $value]
        }
        if {[llength $failures] == 0} {
            spice::figure $name [format %.3f [lindex [static_phase::worst_seed $values] 1]]
        }
    }

    # Pump state, worst over the seeds
    set drift [dict create]
    set dump [dict create]
    dict for {seed values_of_seed} $figures {
        dict set drift $seed [expr {1e3 * [dict get $values_of_seed sink_drift]}]
        dict set dump $seed [expr {1e3 * [dict get $values_of_seed dump_error]}]
    }
    set drift [lindex [static_phase::worst_seed $drift] 1]
    set dump [lindex [static_phase::worst_seed $dump] 1]
    if {abs($drift) > 1.0} {error "the pump's servo moved $drift mV over the measured cycles: it has not settled"}
    if {abs($dump) > 30.0} {error "dump sits $dump mV from vf: the pump's servo is in a false state"}
    spice::figure sink_drift_mv [format %.3f $drift]
    spice::figure dump_error_mv [format %.2f $dump]

    spice::figure lock_code [format %.1f $lock_code]
    spice::figure vf_mv [format %.2f [expr {1e3 * $vf_lock}]]
    spice::figure icp $icp
    spice::figure tran_points $points
    spice::figure cpu_s [format %.1f $cpu]
} message]} {
    lappend failures $message
}
foreach failure $failures {
    puts stderr "pfdcp: $failure"
}
exit [expr {[llength $failures] > 0}]
