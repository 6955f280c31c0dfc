source [file join [file dirname [info script]] .. tcl spice.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl static_phase.tcl]
source [file join [file dirname [info script]] .. scripts pump_table.tcl]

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
    typical {ghz 3.5 band 3 f_ghz {3.2708 3.6463 4.0093} vdac_mv {196.26 424.83}}
    slow    {ghz 4.0 band 4 f_ghz {3.8316 4.0790 4.2963} vdac_mv {231.64 477.03}}
    fast    {ghz 3.0 band 2 f_ghz {2.6094 2.9374 3.2714} vdac_mv {172.28 373.28}}
}
if {![dict exists $plan $corner]} {
    puts stderr "pfdcp: no lock point for corner '$corner'"
    exit 1
}
set target [dict get $plan $corner]

# The pump runs at the setting that the register block resets to for this
# mode and band.
if {[catch {
    set table [spice::read_file [file join [file dirname [info script]] .. rtl pump_table.svh]]
    set icp [static_phase::pump_setting [pump_table_values $table] [expr {1e9 * [dict get $target ghz]}] 250e6 \
                 [dict get $target band]]
} message]} {
    puts stderr "pfdcp: pump table: $message"
    exit 1
}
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
set first_fall 400e-9
set warm_cycles 2                 ;# one decision settles the comparator, then the PFD runs at the first skew
set boundary_lead 1e-9            ;# a cycle's charge runs from 1 ns before its ref edge to 1 ns before the next
set vdac_delay 0.5e-9             ;# vdac steps this long after the ref edge, as the DAC does
set tmax 1e-9                     ;# the wake only, the cycles are paced at 200 ps
set retry_tmax 10e-12             ;# a seed that stopped on its step runs once more at this cap

# Each measured cycle has its own fb skew and its own vf - vdac. The pump's
# charge in a cycle depends a little on the skew of the cycle before, so the
# skews rise in steps of 4 ps across the zero-charge point of every seed so
# far, with one point further out on each side so that a seed beyond them
# still gets a figure. The ladder of vf - vdac spans the comparator's offset
# in an order that keeps the input before a cycle apart from its decision, so
# that the fit can tell the two terms apart. No step of vdac exceeds 4 mV,
# because a step of 6 mV stopped a seed at fast.
set skews_ps {-16 -6 -2 2 6 16}
set ladder_mv {4 0.6 -0.2 -4 -0.6 2}

# The edges of the PFD and the comparator come later at slow, and the
# step windows scale with the PFD's reset pulse from the pfd bench (41.2,
# 56.6 and 31.8 ps). Steps of 8 ps through the comparator's phase changes
# stopped two seeds at fast, so only slow takes them.
set pfd_scale [dict get {typical 1.0 slow 1.4 fast 0.8} $corner]
set phase_step [dict get {typical 4e-12 slow 8e-12 fast 4e-12} $corner]
set spacing [list pump {pace 1e-12} decision {break 3e-12} phases [list pace $phase_step] wake {break 4e-12} \
                 start {pace 50e-12} cycles {pace 200e-12}]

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
proc deck {seed vf_lock {step_cap ""}} {
    global dir vdd period edge release first_fall warm_cycles vdac_delay skews_ps ladder_mv icp boundary_lead tmax pfd_scale spacing
    if {$step_cap eq ""} {
        set step_cap $tmax
    }

    set measured [llength $ladder_mv]
    set cycles [expr {$warm_cycles + $measured}]
    set stop [expr {[rise_time $cycles] - $boundary_lead + 0.2e-9}]
    set enable_at [expr {[rise_time [expr {$warm_cycles - 2}]] + $period / 2 + 0.5e-9}]

    # ref and fb start high and fall together at first_fall
    set ref_points [list 0 $vdd $first_fall $vdd [expr {$first_fall + $edge}] 0]
    set fb_points $ref_points
    set vdac_points [list 0 $vf_lock]
    for {set k 0} {$k < $cycles} {incr k} {
        set start [rise_time $k]
        set index [expr {max($k - $warm_cycles, 0)}]
        set skew [expr {1e-12 * [lindex $skews_ps $index]}]
        set step [expr {$k < $warm_cycles ? 0.0 : 1e-3 * [lindex $ladder_mv $index]}]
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

    # STEP CONTROL
    # The pump's charge follows the edges that start and end its pulses to
    # within a picosecond only with steps of a picosecond there: after the
    # ref and fb edges, where the pulses start, and after the later of the
    # two, where the reset ends them. The comparator's latch may fall the wrong
    # way if a step spans its regeneration, so its decisions take a
    # breakpoint every 3 ps. Breakpoints cost about four points each, so the
    # other classes of window get a dummy capacitor driven by a sine that is
    # gated on inside their windows. Its truncation error holds the step near
    # 0.14 periods of the sine there and leaves it free elsewhere. The
    # decisions and the first falling edge after the wake keep breakpoints,
    # because paced steps stopped a seed at typical in each.
    set windows [dict create pump {} decision {} phases {} wake {} start {} cycles {}]
    for {set k -1} {$k < $cycles} {incr k} {
        set ref [rise_time $k]
        set index [expr {max($k - $warm_cycles, 0)}]
        set fb [expr {$ref + 1e-12 * [lindex $skews_ps $index]}]
        set early [expr {min($ref, $fb)}]
        set late [expr {max($ref, $fb)}]
        set fall [expr {$ref + $period / 2}]
        dict lappend windows decision [expr {$fall + $pfd_scale * 10e-12}] [expr {$fall + $pfd_scale * 95e-12}]
        dict lappend windows [expr {$k < 0 ? "wake" : "phases"}] \
            [expr {$fall + $pfd_scale * 95e-12}] [expr {$fall + $pfd_scale * 260e-12}] \
            [expr {$fall + $pfd_scale * 440e-12}] [expr {$fall + $pfd_scale * 600e-12}]
        if {$k >= 0} {
            dict lappend windows phases [expr {$ref + $pfd_scale * 40e-12}] [expr {$ref + $pfd_scale * 160e-12}] \
                [expr {$ref + $pfd_scale * 440e-12}] [expr {$ref + $pfd_scale * 620e-12}]
        }
        if {$k >= $warm_cycles - 1} {
            dict lappend windows pump [expr {$early + $pfd_scale * 45e-12}] [expr {$late + $pfd_scale * 125e-12}]
        }
    }
    dict lappend windows phases [expr {$enable_at - 10e-12}] [expr {$enable_at + 150e-12}]

    # The bias outputs take about a nanosecond to wake, and a wide step across
    # it stops some seeds. The bias block's steering inverters switch within
    # 30 ps of the sleep edge, and paced steps there still stopped a seed at
    # fast, so the first 200 ps take breakpoints.
    dict lappend windows wake $release [expr {$release + 200e-12}]
    dict lappend windows start $release [expr {$release + 5e-9}]
    dict lappend windows cycles [expr {$first_fall - 10e-9}] $stop

    set marks {}
    dict for {name spans} $windows {
        lassign [dict get $spacing $name] how step
        if {$how eq "pace"} {
            set gate [static_phase::window_gate $spans 2e-12]
            set omega [expr {2 * acos(-1) * 0.14 / $step}]
            lappend lines "Vpace_$name pace_gate_$name 0 pwl([pwl $gate])"
            lappend lines "Bpace_$name pace_$name 0 V = v(pace_gate_$name) * sin([format %.8g $omega] * time)"
            lappend lines "Cpace_$name pace_$name 0 1p"
        } else {
            foreach {from to} $spans {
                for {set t $from} {$t < $to} {set t [expr {$t + $step}]} {
                    lappend marks $t
                }
            }
        }
    }
    set strobe {0 0}
    set level 0
    foreach t [lsort -real -unique $marks] {
        if {$t > [lindex $strobe end-1] + 0.5e-12} {
            lappend strobe $t [set level [expr {1 - $level}]]
        }
    }
    lappend lines "Vstrobe strobe 0 pwl([pwl $strobe])" "Rstrobe strobe 0 1k"

    # Newton and gmin stepping never find this deck's operating point, and
    # source stepping does, so the others are skipped.
    lappend lines ".option rshunt=1e9 gminsteps=0"
    set saved {v(ref) v(fb) v(vf) v(vdac) v(q) v(dump) v(xpump.steer) v(xpump.sink_gate) v(xtrack.vb) i(vprobe_pump)
        i(vprobe_buffer) i(vprobe_comparator) i(vprobe_hold) i(vprobe_filter)}
    lappend lines ".tran 1p [pwl [list $stop]] 0 [pwl [list $step_cap]]"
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
    global dir vdd warm_cycles ladder_mv boundary_lead period first_fall
    set table [spice::read_table [file join $dir seed$seed cycles.txt]]
    set times [spice::column $table time]
    set column {}
    foreach name {v(ref) v(fb) v(vf) v(vdac) v(q) v(dump) v(xpump.steer) v(xpump.sink_gate) v(xtrack.vb)} \
        key {ref fb vf vdac q dump steer sink vb} {
        dict set column $key [spice::column $table $name]
    }

    # The comparator's reset level vb charges 2 pF from a copy of its bias
    # current after sleep falls, and a comparator that starts before vb has
    # settled decides one way only.
    set vb_drift [expr {[measure::value_at $times [dict get $column vb] $first_fall] \
                            - [measure::value_at $times [dict get $column vb] [expr {$first_fall - 20e-9}]]}]
    if {abs($vb_drift) > 1e-3} {
        error "seed $seed: the comparator's vb moved [format %.2f [expr {1e3 * $vb_drift}]] mV in the 20 ns before ref started"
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

    # The pump's servo must have settled before ref starts. Over the measured
    # cycles it follows the skews a little, because it balances the steering
    # node's mean current.
    set sink [dict get $column sink]
    set first [lindex $boundaries 0]
    dict set figures vb_drift $vb_drift
    dict set figures sink_drift [expr {[measure::value_at $times $sink $first_fall] \
                                           - [measure::value_at $times $sink [expr {$first_fall - 20e-9}]]}]
    foreach name {dump steer} {
        dict set figures ${name}_error [expr {[measure::value_at $times [dict get $column $name] $first] \
                                                  - [measure::value_at $times $vf $first]}]
    }
    return $figures
}

# RUN
# A seed whose analysis fails still lets the others print, and the bench then
# exits non-zero naming it.
set cpu 0.0
set points 0
set figures [dict create]
set failures {}

# At the crossing of fast transistors with slow passives every supply and
# temperature stopped a seed with "timestep too small" at iref within 13 ns
# of the first ref edge, and a cap of 10 ps on the step brought each through.
# That cap costs eight times the points, so only a seed that stopped runs at
# it, and the bench prints how many did.
proc run_seeds {seeds step_cap} {
    global vf_lock
    set decks [lmap seed $seeds {deck $seed $vf_lock $step_cap}]
    set results [dict create]
    set limit [spice::job_limit]
    for {set first 0} {$first < [llength $decks]} {incr first $limit} {
        set last [expr {$first + $limit - 1}]
        set jobs [lmap deck [lrange $decks $first $last] {spice::launch $deck}]
        foreach seed [lrange $seeds $first $last] job $jobs {
            if {[catch {spice::finish $job} result]} {
                puts stderr "pfdcp: seed $seed at a step cap of $step_cap s: $result"
                if {[regexp {cpu ([0-9.]+) ([0-9.]+)} [spice::read_file [dict get $job timing]] -> user system]} {
                    set result [dict create cpu [expr {$user + $system}] points 0 failed 1]
                } else {
                    set result [dict create cpu 0.0 points 0 failed 1]
                }
            }
            dict set results $seed $result
        }
    }
    return $results
}

set results [run_seeds $seeds $tmax]
set retried [lmap seed $seeds {
    if {![dict exists $results $seed failed]} continue
    set seed
}]
if {[llength $retried] > 0} {
    set retry_results [run_seeds $retried $retry_tmax]
}
foreach seed $seeds {
    set result [dict get $results $seed]
    set cpu [expr {$cpu + [dict get $result cpu]}]
    if {$seed in $retried} {
        set result [dict get $retry_results $seed]
        set cpu [expr {$cpu + [dict get $result cpu]}]
        if {[dict exists $result failed]} {
            lappend failures "seed $seed: stopped at both step caps"
            continue
        }
    }
    incr points [dict get $result points]
    if {[catch {analyse $seed} values]} {
        lappend failures "seed $seed: $values"
    } else {
        dict set figures $seed $values
    }
}
spice::figure seeds_retried [llength $retried]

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
    foreach key {vb_drift sink_drift dump_error steer_error} {
        set values [dict create]
        dict for {seed values_of_seed} $figures {
            dict set values $seed [expr {1e3 * [dict get $values_of_seed $key]}]
        }
        set $key [lindex [static_phase::worst_seed $values] 1]
    }
    if {abs($sink_drift) > 0.1} {error "the pump's sink gate moved $sink_drift mV in the 20 ns before ref started: the servo has not settled"}
    if {abs($steer_error) > 20.0} {error "the steering node sits $steer_error mV from vf: the pump's servo has not settled"}
    if {abs($dump_error) > 30.0} {error "dump sits $dump_error mV from vf: the pump buffer is out of its range"}
    spice::figure vb_drift_mv [format %.3f $vb_drift]
    spice::figure sink_drift_mv [format %.3f $sink_drift]
    spice::figure steer_error_mv [format %.2f $steer_error]
    spice::figure dump_error_mv [format %.2f $dump_error]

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
