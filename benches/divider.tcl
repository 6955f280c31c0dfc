source [file join [file dirname [info script]] .. tcl spice.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]

set dir [spice::run_dir]
set vdd [spice::vdd]

set release 0.5e-9
set modes {12 {0 0 3.0} 14 {0 1 3.5} 16 {1 0 4.0}}
set range_ghz {2.4 7.0}
set prescaler_ghz {2.5 5.5 8 10 12 14 16 18 20 22 24 28 32}

# DECK
# The clock is an ideal pulse with 15 ps edges through one kit buffer, as the
# CML-to-CMOS buffer drives it. fb carries a copy of the PFD's fb input gates.
# rst falls at release and, where a second pair of times is given, rises
# again at the first and falls at the second.
proc run_divider {name ghz sel1 sel0 stop {step ""} {again {}}} {
    global dir release
    set period [expr {1e-9 / $ghz}]
    if {$step eq ""} {
        set step [expr {$period / 50}]
    }
    set lines [list "divider $name"]
    lappend lines [spice::preamble]
    lappend lines ".include spice/divider.spice"
    lappend lines "Vsupply vdd 0 {vdd}"
    lappend lines [format "Vclock clock_drive 0 pulse(0 {vdd} 0.1n 15p 15p %.6g %.6g)" \
                       [expr {$period / 2 - 15e-12}] $period]
    set reset [list 0 {{vdd}} $release {{vdd}} [expr {$release + 15e-12}] 0]
    foreach {rise fall} $again {
        lappend reset $rise 0 [expr {$rise + 15e-12}] {{vdd}} $fall {{vdd}} [expr {$fall + 15e-12}] 0
    }
    lappend lines "Vrst rst_drive 0 pwl([join [lmap value $reset {expr {[string is double $value] ? [format %.6g $value] : $value}}]])"
    lappend lines "Vsel0 sel0_drive 0 [expr {$sel0 ? "{vdd}" : 0}]"
    lappend lines "Vsel1 sel1_drive 0 [expr {$sel1 ? "{vdd}" : 0}]"
    foreach pin {clock rst sel0 sel1} {
        lappend lines "Xdrive_$pin 0 vdd ${pin}_drive $pin BUFx2_ASAP7_75t_R"
    }
    lappend lines "Vdivider vdd_divider 0 {vdd}"
    lappend lines "Xdivider clock rst sel0 sel1 fb vdd_divider 0 divider"
    lappend lines "Nload_p vdd fb vdd vdd pmos_rvt l=40n nfin=1"
    lappend lines "Nload_n 0 fb 0 0 nmos_lvt l=20n nfin=2"
    lappend lines "Cwire_fb fb 0 {wire_cap}"
    lappend lines [format ".tran %.3g %.6g" $step $stop]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10" "run"
    lappend lines {*}[split [spice::statistics_lines] \n]
    lappend lines "wrdata $name.txt v(clock) v(xdivider.half) v(fb) v(rst) i(vdivider)"
    lappend lines ".endc" ".end"

    set deck [file join $dir $name.sp]
    spice::write_file $deck [join $lines \n]\n
    set result [spice::run $deck]
    return [list [spice::read_table [file join $dir $name.txt]] $result]
}

# MEASUREMENTS
proc rising {times values} {
    global vdd
    return [measure::edges $times $values [expr {$vdd / 2}] rise [expr {0.1 * $vdd}]]
}

proc transition_ps {times values direction} {
    global vdd
    return [expr {1e12 * [measure::worst_transition $times $values [expr {0.1 * $vdd}] [expr {0.9 * $vdd}] \
                             $direction [expr {0.05 * $vdd}]]}]
}

proc mean_ratio {clock_edges out_edges what} {
    if {[catch {measure::division_ratio $clock_edges $out_edges} ratio]} {
        return -code error "$what: $ratio"
    }
    return $ratio
}

# Average supply power over whole fb periods
proc power_uw {times current fb_edges} {
    global vdd
    return [expr {-1e6 * $vdd * [measure::average_between $times $current [lindex $fb_edges 0] [lindex $fb_edges end]]}]
}

# FIGURES
if {[catch {
    set points 0
    set cpu 0.0

    # Nominal settings, with a 1 ps step so the fb edges are resolved. Each run
    # releases the reset, counts two fb periods, asserts the reset again and
    # releases it once more, as standby entry and exit do.
    set rise_ps 0.0
    set fall_ps 0.0
    foreach {n setting} $modes {
        lassign $setting sel1 sel0 ghz
        set cycle [expr {1e-9 / $ghz}]
        set assert [expr {$release + (5 + 2 * $n + 0.3) * $cycle}]
        set again [expr {$assert + 1e-9}]
        set stop [expr {$again + (7 + 2 * $n) * $cycle}]
        lassign [run_divider nominal_$n $ghz $sel1 $sel0 $stop 1e-12 [list $assert $again]] table result
        incr points [dict get $result points]
        set cpu [expr {$cpu + [dict get $result cpu]}]
        set times [spice::column $table time]
        set fb [spice::column $table v(fb)]
        set rst [spice::column $table v(rst)]
        set clock_edges [rising $times [spice::column $table v(clock)]]
        set fb_edges [rising $times $fb]
        set releases [measure::edges $times $rst [expr {$vdd / 2}] fall]
        set asserts [measure::edges $times $rst [expr {$vdd / 2}] rise]
        if {[llength $releases] != 2 || [llength $asserts] != 1} {
            return -code error "N = $n: the reset falls [llength $releases] times and rises [llength $asserts] times"
        }
        lassign $releases first_release second_release
        set before [lmap t $fb_edges {expr {$t < [lindex $asserts 0] ? $t : [continue]}}]
        set after [lmap t $fb_edges {expr {$t > $second_release ? $t : [continue]}}]
        if {[llength $before] < 2 || [llength $after] < 2 || [llength $before] + [llength $after] != [llength $fb_edges]} {
            return -code error "N = $n: fb edges [llength $before] before the reset and [llength $after] after it, of [llength $fb_edges]"
        }
        set counts [concat [measure::edge_counts $clock_edges $before] [measure::edge_counts $clock_edges $after]]
        if {[llength [lsort -unique $counts]] != 1} {
            return -code error "N = $n: the fb periods hold [join $counts {, }] clock edges"
        }
        spice::figure ratio_n$n [lindex $counts 0]
        set first [measure::count_between $clock_edges $first_release [lindex $before 0]]
        set second [measure::count_between $clock_edges $second_release [lindex $after 0]]
        if {$first != $second} {
            return -code error "N = $n: $first clock edges to the first fb edge after one release and $second after the other"
        }
        spice::figure first_fb_cycles_n$n $first
        spice::figure first_fb_ps_n$n [format %.1f [expr {1e12 * ([lindex $before 0] - $first_release)}]]

        # fb stays low while the reset is held, both at the start and after the second assertion
        lassign [measure::window $times $fb 0.2e-9 $first_release] -> reset_window
        lassign [measure::window $times $fb [expr {[lindex $asserts 0] + 0.2e-9}] $second_release] -> held_window
        set reset_fb [expr {max(0.0, [tcl::mathfunc::max {*}$reset_window], [tcl::mathfunc::max {*}$held_window])}]
        spice::figure reset_fb_mv_n$n [format %.2f [expr {$reset_fb * 1e3}]]
        spice::figure power_uw_n$n [format %.2f [power_uw $times [spice::column $table i(vdivider)] $after]]
        set rise_ps [expr {max($rise_ps, [transition_ps $times $fb rise])}]
        set fall_ps [expr {max($fall_ps, [transition_ps $times $fb fall])}]
    }
    spice::figure fb_rise_ps [format %.2f $rise_ps]
    spice::figure fb_fall_ps [format %.2f $fall_ps]

    # div678 at 1.2 and 3.5 GHz input
    foreach {n setting} $modes {
        lassign $setting sel1 sel0
        foreach ghz $range_ghz {
            set stop [expr {$release + (6 + 2 * $n) / ($ghz * 1e9)}]
            set tag [string map {. p} $ghz]
            lassign [run_divider range_${n}_$tag $ghz $sel1 $sel0 $stop] table result
            incr points [dict get $result points]
            set cpu [expr {$cpu + [dict get $result cpu]}]
            set times [spice::column $table time]
            set clock_edges [rising $times [spice::column $table v(clock)]]
            set fb_edges [rising $times [spice::column $table v(fb)]]
            spice::figure ratio_n${n}_${tag}ghz [format %.3f [mean_ratio $clock_edges $fb_edges "N = $n at $ghz GHz"]]
        }
    }

    # div2 from 2.5 GHz up: the top is the last point of an unbroken run that
    # divides by exactly 2 with a full output swing.
    set top 0
    foreach ghz $prescaler_ghz {
        set stop [expr {$release + 16 / ($ghz * 1e9)}]
        set tag [string map {. p} $ghz]
        lassign [run_divider prescaler_$tag $ghz 1 0 $stop] table result
        incr points [dict get $result points]
        set cpu [expr {$cpu + [dict get $result cpu]}]
        set times [spice::column $table time]
        set half [spice::column $table v(xdivider.half)]
        set clock_edges [rising $times [spice::column $table v(clock)]]
        set half_edges [rising $times $half]
        if {[llength $half_edges] < 6} {break}
        lassign [measure::window $times $half [expr {$release + 3e-9 / $ghz}] [lindex $times end]] -> settled
        set steps [lsort -unique [measure::edge_counts $clock_edges $half_edges]]
        if {$steps ne "2" || ![measure::full_swing $settled [expr {0.1 * $vdd}] [expr {0.9 * $vdd}]]} {
            break
        }
        set top $ghz
    }
    spice::figure div2_max_ghz $top
    spice::figure tran_points $points
    spice::figure cpu_s [format %.1f $cpu]
} message]} {
    puts stderr "divider: $message"
    exit 1
}
