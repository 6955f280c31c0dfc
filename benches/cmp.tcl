source [file join [file dirname [info script]] .. tcl spice.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]

set dir [spice::run_dir]
set vdd [spice::vdd]

set period 4e-9
set settle 0.5e-9
set edge 50e-12
set common_modes {0.15 0.30 0.55}
set warmup_mv {-10 10 -10}
set pattern_mv {0.25 -0.25 1 -1 10 -10 0.25 -0.25}
set hold_mv {0.25 -0.25 0.25 -0.25}
set powerdown_cycles 3

# DECISION SCHEDULE
# Decision k is taken at the falling clk edge at k periods. Its inputs are
# applied half a nanosecond after the previous decision, during auto-zero, so the
# 1 kOhm and 0.37 pF source has settled before the comparator samples it. The
# first three decisions at each common mode are not counted: a step of both
# inputs by 0.25 V kicks the cell's bias line vb, which takes about three
# cycles to return at the slow corner.
set decisions {}
set k 1
lappend decisions [list $k [lindex $common_modes 0] -10 powerup]
foreach cm $common_modes {
    foreach mv $warmup_mv {
        incr k
        lappend decisions [list $k $cm $mv warmup]
    }
    foreach mv $pattern_mv {
        incr k
        lappend decisions [list $k $cm $mv zeroed]
    }
}

# With az_en low the stored offset is kept and the input switch stays closed.
# Both controls change while clk is high, where neither acts until the next
# falling edge.
set hold_start [expr {($k - 0.25) * $period}]
foreach mv $hold_mv {
    incr k
    lappend decisions [list $k [lindex $common_modes end] $mv held]
}
set hold_stop [expr {($k + 0.75) * $period}]
set stop [expr {($k + $powerdown_cycles) * $period + $settle}]

# STIMULUS
proc pwl {points} {
    set text {}
    foreach {time value} $points {
        lappend text [format "%.6g %.9g" $time $value]
    }
    return "PWL([join $text])"
}

set inp [list 0 [expr {[lindex $common_modes 0] - 0.005}]]
set inn [list 0 [expr {[lindex $common_modes 0] + 0.005}]]
foreach decision $decisions {
    lassign $decision k cm mv
    set start [expr {($k - 1) * $period + $settle}]
    lappend inp $start [lindex $inp end] [expr {$start + $edge}] [expr {$cm + $mv * 0.5e-3}]
    lappend inn $start [lindex $inn end] [expr {$start + $edge}] [expr {$cm - $mv * 0.5e-3}]
}
set az [list 0 $vdd $hold_start $vdd [expr {$hold_start + $edge}] 0 \
            $hold_stop 0 [expr {$hold_stop + $edge}] $vdd]
set pd [list 0 0 $hold_stop 0 [expr {$hold_stop + $edge}] $vdd]

# DECK
set lines [list "comparator decisions, kickback and delay"]
lappend lines [spice::preamble]

lappend lines "Vsupply vdd 0 {vdd}"
lappend lines "Vlogic vlogic 0 {vdd}"
lappend lines "Vbias vbias 0 {vdd}"
lappend lines "Ibias vbias ib 10u"
lappend lines "Vclk_drive clk_drive 0 PULSE(0 {vdd} [expr {$period / 2}] 20p 20p [expr {$period / 2 - 20e-12}] $period)"
lappend lines "Vaz_drive az_drive 0 [pwl $az]"
lappend lines "Vpd_drive pd_drive 0 [pwl $pd]"
lappend lines "Xclk 0 vlogic clk_drive clk BUFx2_ASAP7_75t_R"
lappend lines "Xaz 0 vlogic az_drive az_en BUFx2_ASAP7_75t_R"
lappend lines "Xpd 0 vlogic pd_drive pd BUFx2_ASAP7_75t_R"
lappend lines "Vinp inp_source 0 [pwl $inp]"
lappend lines "Rinp inp_source vf 1k"
lappend lines "Cinp vf 0 0.37p"
lappend lines "Vkick vf inp 0"
lappend lines "Vinn inn_source 0 [pwl $inn]"
lappend lines "Rinn inn_source inn 10k"
lappend lines "Xdut inp inn clk az_en pd ib q vdd 0 comparator"
lappend lines "Xload 0 vlogic q q_load BUFx2_ASAP7_75t_R"

# The latch regenerates in about 10 ps. With a 10 ps step cap the solver stepped
# across decisions, and the run either aborted or the latch fell the wrong way.
lappend lines ".tran 1p $stop 0 2p"
lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "run"
lappend lines [spice::statistics_lines]
lappend lines "wrdata cmp.txt v(clk) v(q) i(vkick) i(vsupply) v(xdut.latch_plus) v(xdut.latch_minus) v(xdut.phi1) v(xdut.phi2)"
lappend lines ".endc" ".end"

set deck [file join $dir cmp.spice]
spice::write_file $deck [join $lines \n]\n
set run [spice::run $deck]
set table [spice::read_table [file join $dir cmp.txt]]

# WAVEFORM SEARCH
set times [spice::column $table time]

proc value_at {values time} {
    global times
    return [measure::value_at $times $values $time]
}

# Empty when there is no crossing in the window.
proc crossing {values level from to direction} {
    global times
    return [measure::first_crossing $times $values $level $direction $from $to]
}

proc require {value what} {
    if {$value eq ""} {
        return -code error "no $what"
    }
    return $value
}

# DECISIONS
set clk [spice::column $table v(clk)]
set q [spice::column $table v(q)]
set current [spice::column $table i(vkick)]
set supply [spice::column $table i(vsupply)]
set latch_plus [spice::column $table v(xdut.latch_plus)]
set latch_minus [spice::column $table v(xdut.latch_minus)]
set phi1 [spice::column $table v(xdut.phi1)]
set phi2 [spice::column $table v(xdut.phi2)]
set half [expr {$vdd / 2}]

set errors 0
set hold_errors 0
set worst_delay 0
set worst_kick 0
set least_gain ""
set least_gap ""
foreach decision $decisions {
    lassign $decision k cm mv kind
    set edge_time [expr {$k * $period}]
    set fall [require [crossing $clk $half [expr {$edge_time - 0.2e-9}] [expr {$edge_time + 0.3e-9}] fall] "falling clk edge near $edge_time s"]
    if {$kind in {powerup warmup}} {
        continue
    }

    set want [expr {$mv > 0}]
    set got [expr {[value_at $q [expr {$fall + 1e-9}]] > $half}]
    set toggle [crossing $q $half $fall [expr {$fall + 1e-9}] [expr {$want ? "rise" : "fall"}]]
    if {$got != $want} {
        if {$kind eq "held"} {
            incr hold_errors
        } else {
            incr errors
        }
        puts stderr "wrong decision at $edge_time s: $mv mV at $cm V ($kind)"
    } elseif {$toggle ne ""} {
        set worst_delay [expr {max($worst_delay, $toggle - $fall)}]
    }
    set worst_kick [expr {max($worst_kick, [measure::charge_swing $times $current [expr {$fall - $period}] $fall])}]
    if {$kind ne "zeroed"} {
        continue
    }

    if {abs($mv) == 0.25} {
        set difference [expr {[value_at $latch_plus $fall] - [value_at $latch_minus $fall]}]
        set gain [expr {$difference / ($mv * 1e-3)}]
        if {$least_gain eq "" || $gain < $least_gain} {
            set least_gain $gain
        }
    }

    # The auto-zero that served this decision started after the previous one.
    set previous [require [crossing $clk $half [expr {$fall - $period - 0.3e-9}] [expr {$fall - $period + 0.3e-9}] fall] "falling clk edge before $edge_time s"]
    set rise [require [crossing $clk $half [expr {$fall - 2.3e-9}] [expr {$fall - 1.7e-9}] rise] "rising clk edge before $edge_time s"]
    set phi2_off [require [crossing $phi2 $half $previous [expr {$previous + 1e-9}] fall] "phi2 falling after $previous s"]
    set phi1_on [require [crossing $phi1 $half $previous [expr {$previous + 1e-9}] rise] "phi1 rising after $previous s"]
    set phi1_off [require [crossing $phi1 $half $rise [expr {$rise + 1e-9}] fall] "phi1 falling after $rise s"]
    set phi2_on [require [crossing $phi2 $half $rise [expr {$rise + 1e-9}] rise] "phi2 rising after $rise s"]
    foreach gap [list [expr {$phi2_on - $phi1_off}] [expr {$phi1_on - $phi2_off}]] {
        if {$least_gap eq "" || $gap < $least_gap} {
            set least_gap $gap
        }
    }
}
if {$worst_delay == 0} {
    error "q never switched on a correct decision"
}

# SUPPLY
proc mean_power {from to} {
    global times supply vdd
    return [expr {-$vdd * [measure::average_between $times $supply $from $to]}]
}
set active [mean_power $period $hold_start]

# The table prints time to ten digits, so its last sample can fall just short of
# the stop time. The standby window ends on that sample.
set last [lindex $times end]
set standby [mean_power [expr {$last - 2 * $period}] $last]

spice::figure errors $errors
spice::figure hold_errors $hold_errors
spice::figure delay_ps [format %.1f [expr {$worst_delay * 1e12}]]
spice::figure kick_fc [format %.3f [expr {$worst_kick * 1e15}]]
spice::figure gain_min [format %.2f [require $least_gain "gain"]]
spice::figure gap_ps [format %.1f [expr {[require $least_gap "gap"] * 1e12}]]
spice::figure power_uw [format %.1f [expr {$active * 1e6}]]
spice::figure pd_power_uw [format %.3f [expr {$standby * 1e6}]]
spice::figure points [dict get $run points]
spice::figure cpu_s [format %.1f [dict get $run cpu]]
