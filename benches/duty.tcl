source [file join [file dirname [info script]] .. tcl spice.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]

set dir [spice::run_dir]
set vdd [spice::vdd]
set tau [expr {20e-9 * [spice::env_value SIGNOFF_RES_SCALE] * [spice::env_value SIGNOFF_CAP_SCALE]}]

set frequency 3.5e9
set period [expr {1.0 / $frequency}]
set edge 15e-12
set input_duties {45 50 55}
set corner_codes {0 16 31}
set static_cycles 12
set counted_cycles 8
set sweep_cycles 5
set sweep_counted 3
set parked_cycles 3
set step_delay [expr {2 * $period}]
set settle_band 0.01

# The duty moves by 0.35 % for each picosecond of edge shift. Steps capped at
# 3 ps agree with 0.5 ps steps within 0.04 % of duty, while 5 ps steps are 0.1 % off.
set max_step 3p

# STIMULUS
proc pwl {points} {
    set text {}
    foreach {time value} $points {
        lappend text [format "%.6g %.6g" $time $value]
    }
    return "PWL([join $text])"
}

proc clock_source {duty} {
    global edge period
    set width [expr {$duty / 100.0 * $period - $edge}]
    return [format "PULSE(0 {vdd} 0 %g %g %.6g %.6g)" $edge $edge $width $period]
}

# Each control line gets its own kit buffer, driven by a DC level or by a PWL
# list of {time level} pairs with 20 ps ramps.
proc control_line {name levels} {
    global vdd
    if {[llength $levels] == 1} {
        set drive [expr {$levels ? "{vdd}" : "0"}]
    } else {
        set points {}
        set previous [lindex $levels 1]
        foreach {time level} $levels {
            lappend points $time [expr {$previous * $vdd}] [expr {$time + 20e-12}] [expr {$level * $vdd}]
            set previous $level
        }
        set drive [pwl [lrange $points 2 end]]
    }
    return [list "V${name}_drive ${name}_drive 0 $drive" "X$name 0 vlogic ${name}_drive $name BUFx2_ASAP7_75t_R"]
}

proc code_levels {code} {
    return [lmap k {0 1 2 3 4} {expr {($code >> $k) & 1}}]
}

# DECK
# The detector outputs carry a copy of the input devices of comparator 2: its
# slvt pairs and the 10 fF on the minus input.
proc deck {name duty trim_lines pd_levels stop probes {initial {}}} {
    global max_step
    set lines [list "duty corrector, $name"]
    lappend lines [spice::preamble]
    lappend lines "Vsupply vdd 0 {vdd}" "Vlogic vlogic 0 {vdd}" "Vload vload 0 {vdd}"
    lappend lines "Vclock_drive clock_drive 0 [clock_source $duty]"
    lappend lines "Xclock 0 vlogic clock_drive in BUFx2_ASAP7_75t_R"
    foreach k {0 1 2 3 4} levels $trim_lines {
        lappend lines {*}[control_line trim$k $levels]
    }
    lappend lines {*}[control_line pd $pd_levels]
    lappend lines "Xdut in trim0 trim1 trim2 trim3 trim4 pd out vdd 0 dcc_trim"
    lappend lines "Cload out 0 20f"
    lappend lines "Xdetector out pd detp detn vdd 0 duty_detector"
    lappend lines "Npair_np vload detp tail_n 0 nmos_slvt l=20n nfin=8" "Npair_nn vload detn tail_n 0 nmos_slvt l=20n nfin=8"
    lappend lines "Npair_pp 0 detp tail_p vload pmos_slvt l=20n nfin=8" "Npair_pn 0 detn tail_p vload pmos_slvt l=20n nfin=8"
    lappend lines "Rtail_n tail_n 0 20k" "Rtail_p vload tail_p 20k" "Cinput_minus detn 0 10f"
    if {[llength $initial] > 0} {
        lassign $initial plus minus
        lappend lines [format ".ic v(detp)=%.6f v(detn)=%.6f" $plus $minus]
    }
    lappend lines ".tran 1p $stop 0 $max_step"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "run"
    lappend lines [spice::statistics_lines]
    lappend lines "wrdata $name.txt [join $probes]"
    lappend lines ".endc" ".end"

    set path [file join [spice::run_dir] $name.spice]
    spice::write_file $path [join $lines \n]\n
    return $path
}

set cpu 0.0
set points 0
proc simulate {name args} {
    global cpu points dir
    set result [spice::run [deck $name {*}$args]]
    set cpu [expr {$cpu + [dict get $result cpu]}]
    incr points [dict get $result points]
    return [spice::read_table [file join $dir $name.txt]]
}

# WAVEFORM MEASURES
proc duty_between {times values from to} {
    global vdd
    return [measure::duty_between $times $values [expr {$vdd / 2}] $from $to]
}

proc static_window {} {
    global static_cycles counted_cycles period
    return [list [expr {($static_cycles - $counted_cycles) * $period}] [expr {$static_cycles * $period}]]
}

# DUTY AT THE CORNER CODES
set static_stop [expr {$static_cycles * $period}]
lassign [static_window] from to
set duty_out [dict create]
set duty_in [dict create]
foreach input $input_duties {
    foreach code $corner_codes {
        set name static_in${input}_t$code
        set table [simulate $name $input [code_levels $code] 0 $static_stop {v(in) v(out) i(vsupply)}]
        set times [spice::column $table time]
        dict set duty_out $input $code [duty_between $times [spice::column $table v(out)] $from $to]
        if {$code == 16} {
            dict set duty_in $input [duty_between $times [spice::column $table v(in)] $from $to]
            if {$input == 50} {
                set power [expr {-$vdd * [measure::average_between $times [spice::column $table i(vsupply)] $from $to]}]
            }
        }
    }
}

foreach input $input_duties {
    spice::figure input_duty_pct_in$input [format %.3f [dict get $duty_in $input]]
    foreach code $corner_codes {
        spice::figure duty_pct_in${input}_t$code [format %.3f [dict get $duty_out $input $code]]
    }
}

set trim [measure::trim_figures [lmap input $input_duties {dict get $duty_in $input}] \
              {*}[lmap code $corner_codes {lmap input $input_duties {dict get $duty_out $input $code}}] 31]
spice::figure trim_step_pct [format %.4f [dict get $trim step]]
spice::figure trim_down_pct [format %.3f [dict get $trim down]]
spice::figure trim_up_pct [format %.3f [dict get $trim up]]
spice::figure neutral_error_pct [format %.3f [dict get $trim neutral]]
spice::figure power_uw [format %.1f [expr {1e6 * $power}]]

# FULL CODE SWEEP AND POWER-DOWN
# Codes 0 to 31 in turn at 50 % input, each held for a few cycles, then pd.
set slot [expr {$sweep_cycles * $period}]
set sweep_end [expr {32 * $slot}]
set trim_lines {}
foreach k {0 1 2 3 4} {
    set levels {}
    for {set code 0} {$code < 32} {incr code} {
        lappend levels [expr {$code * $slot + 0.5 * $period}] [expr {($code >> $k) & 1}]
    }
    lappend trim_lines $levels
}
set pd_levels [list 0 0 $sweep_end 1]
set sweep_stop [expr {$sweep_end + $parked_cycles * $period}]
set table [simulate sweep 50 $trim_lines $pd_levels $sweep_stop {v(out) v(xdetector.direct) v(xdetector.inverse)}]
set times [spice::column $table time]
set out [spice::column $table v(out)]

set sweep {}
for {set code 0} {$code < 32} {incr code} {
    set to [expr {($code + 1) * $slot}]
    lappend sweep [duty_between $times $out [expr {$to - $sweep_counted * $period}] $to]
}
set increments [measure::differences $sweep]
spice::figure trim_step_min_pct [format %.4f [tcl::mathfunc::min {*}$increments]]
spice::figure trim_step_max_pct [format %.4f [tcl::mathfunc::max {*}$increments]]

# Parked: out stays low and the detector gates stop once pd has had a cycle.
set parked_from [expr {$sweep_end + $period}]
set parked_out 0.0
set parked_swing 0.0
set sweep_last [lindex $times end]
foreach name {v(xdetector.direct) v(xdetector.inverse)} {
    lassign [measure::window $times [spice::column $table $name] $parked_from $sweep_last] -> window
    set parked_swing [expr {max($parked_swing, [measure::peak_to_peak $window])}]
}
lassign [measure::window $times $out $parked_from $sweep_last] -> window
set parked_out [expr {max($parked_out, [tcl::mathfunc::max {*}$window])}]
spice::figure parked_out_mv [format %.2f [expr {1e3 * $parked_out}]]
spice::figure parked_detector_swing_mv [format %.2f [expr {1e3 * $parked_swing}]]

# DETECTOR STEADY STATE
# Settling from rest takes 5 tau, so each code is run for a few cycles from an
# initial detector voltage, which is then moved by the difference between the
# mean of the gate that drives it and its own mean. Once they agree within
# 0.1 mV no net charge reaches the capacitor. The initial voltage and not the
# mean is carried over, because the ripple sits at a fixed clock phase.
proc steady_state {code} {
    global vdd static_stop
    lassign [static_window] from to
    set initial [list [expr {$vdd / 2}] [expr {$vdd / 2}]]
    for {set pass 1} {$pass <= 5} {incr pass} {
        set table [simulate steady_t${code}_pass$pass 50 [code_levels $code] 0 $static_stop \
                       {v(out) v(detp) v(detn) v(xdetector.direct) v(xdetector.inverse)} $initial]
        set times [spice::column $table time]
        set means [lmap name {v(detp) v(detn) v(xdetector.direct) v(xdetector.inverse)} {
            measure::average_between $times [spice::column $table $name] $from $to
        }]
        lassign $means plus minus direct inverse
        if {abs($direct - $plus) < 0.1e-3 && abs($inverse - $minus) < 0.1e-3} {
            set duty [duty_between $times [spice::column $table v(out)] $from $to]
            return [list $duty [expr {$plus - $minus}] $initial]
        }
        lassign $initial start_plus start_minus
        set initial [list [expr {$start_plus + $direct - $plus}] [expr {$start_minus + $inverse - $minus}]]
    }
    return -code error "detector at code $code did not reach a steady state"
}

set detector [dict create]
foreach code $corner_codes {
    dict set detector $code [steady_state $code]
}
lassign [dict get $detector 0] duty_low difference_low initial_low
lassign [dict get $detector 16] duty_middle difference_middle
lassign [dict get $detector 31] duty_high difference_high
set slope [measure::slope $duty_low $difference_low $duty_high $difference_high]
spice::figure detector_mv_per_pct [format %.3f [expr {1e3 * $slope}]]
spice::figure detector_zero_pct [format %.3f [measure::line_zero $duty_middle $difference_middle $slope]]

# DETECTOR SETTLING
# Trim steps from 0 to 31 with the detector at its code 0 steady state. The
# difference is averaged over one clock period to remove the ripple, and the
# settling time ends where it last leaves the band around the code 31 value.
set step_time [expr {$step_delay + 0.5 * $period}]
set settle_stop [expr {$step_time + 5.5 * $tau}]
set trim_lines [lrepeat 5 [list 0 0 $step_time 1]]
set table [simulate settle 50 $trim_lines 0 $settle_stop {v(detp) v(detn)} $initial_low]
set times [spice::column $table time]
set difference [lmap plus [spice::column $table v(detp)] minus [spice::column $table v(detn)] {expr {$plus - $minus}}]
set band [expr {$settle_band * abs($difference_high - $difference_low)}]
set settle [measure::mean_settling $times $difference $step_time $period $difference_high $band 5]
spice::figure detector_settle_ns [format %.2f [expr {1e9 * $settle}]]

spice::figure transient_points $points
spice::figure cpu_s [format %.1f $cpu]
