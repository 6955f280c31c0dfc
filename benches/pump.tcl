source [file join [file dirname [info script]] .. tcl spice.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]

set dir [spice::run_dir]
set vdd [spice::vdd]

set settings {0 1 3}
set nominal_ua {0 12.5 1 25.0 2 37.5 3 50.0}
set sweep_mv {150 200 250 300 350 400 450 500 550}
set report_mv {150 350 550}
set wake_mv {150 550}

# DEVICE UNDER TEST
# Every digital input comes through a kit buffer. The bias outputs that feed no
# block here sit on voltage sources at the middle of the receiving diodes' range.
proc device_lines {} {
    set controls {up upb dn dnb icp0 icp1 pd bias_pd}
    set lines {}
    lappend lines [spice::preamble]
    lappend lines "Vsupply vdd 0 {vdd}"
    lappend lines "Ireference 0 iref 10u"
    foreach name $controls {
        lappend lines "V$name ${name}_drive 0 0"
        lappend lines "Xdrive_$name 0 vdd ${name}_drive $name BUFx2_ASAP7_75t_R"
    }
    lappend lines "Xbias iref bias_pd bias_pd ib_cp ib_buf ib_cmp1 ib_cmp2 ib_dac ib_vco ib_cml vdd 0 bias"
    foreach name {cmp1 cmp2 dac vco cml} {
        lappend lines "Vload_$name ib_$name 0 0.35"
    }
    lappend lines "Vpump_supply vdd pump_vdd 0" "Vbuffer_supply vdd buffer_vdd 0"
    lappend lines "Xpump up upb dn dnb icp0 icp1 pd ib_cp vf dump pump_vdd 0 cp"
    lappend lines "Xbuffer vf dump pd ib_buf buffer_vdd 0 cp_buffer"
    lappend lines "Xfilter vf 0 loop_filter"
    lappend lines "Vvf vf 0 dc 0.35 ac 1"
    return $lines
}

proc level {bit} {
    global vdd
    return [expr {$bit ? $vdd : 0}]
}

proc setting_lines {setting} {
    return [list "alter Vicp0 dc = [level [expr {$setting & 1}]]" "alter Vicp1 dc = [level [expr {($setting >> 1) & 1}]]"]
}

proc state_lines {up dn} {
    return [list "alter Vup dc = [level $up]" "alter Vupb dc = [level [expr {!$up}]]" \
                "alter Vdn dc = [level $dn]" "alter Vdnb dc = [level [expr {!$dn}]]"]
}

# The first operating point fails to converge without a shunt on every node.
# Figures add back the shunt currents of vf, the filter's inner node and ib_cmp1.
set shunt 1e9

proc run_deck {name lines} {
    global dir
    set deck [file join $dir $name.sp]
    spice::write_file $deck [join $lines \n]\n
    return [spice::run $deck]
}

# IDLE AND STANDBY
# Between pulses both branches steer into the steering node and the servo sets
# the sink gate, so the idle sweep gives the servo's state at each vf.
set lines [concat [list "pump idle sweep"] [device_lines]]
lappend lines ".option rshunt=$shunt"
lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10"
foreach setting $settings {
    lappend lines {*}[setting_lines $setting] {*}[state_lines 0 0]
    lappend lines "dc Vvf [lindex $sweep_mv 0]m [lindex $sweep_mv end]m 50m"
    lappend lines "let pump_current = i(Vvf) + (v(vf) + v(Xfilter.zero)) / $shunt"
    lappend lines "let dump_error = v(dump) - v(vf)" "let servo_error = v(xpump.steer) - v(dump)"
    lappend lines "let sink_gate = v(xpump.sink_gate)"
    lappend lines "let pump_supply = i(Vpump_supply)" "let buffer_supply = i(Vbuffer_supply)"
    lappend lines "wrdata icp${setting}_idle.txt pump_current dump_error servo_error sink_gate pump_supply buffer_supply"
}

# Buffer bandwidth
lappend lines {*}[setting_lines 1] {*}[state_lines 0 0]
foreach mv $report_mv {
    lappend lines "alter Vvf dc = [expr {$mv / 1000.0}]"
    lappend lines "ac dec 20 10meg 100g"
    lappend lines "let follow_db = db(v(dump))"
    lappend lines "meas ac bandwidth_$mv when follow_db=-3 fall=1"
    lappend lines "echo buffer_bandwidth $mv \$&bandwidth_$mv"
}

# Power down, with UP and DN low as the disabled PFD holds them
lappend lines "alter Vpd dc = [level 1]"
lappend lines "dc Vvf [lindex $sweep_mv 0]m [lindex $sweep_mv end]m 50m"
lappend lines "let pump_current = i(Vvf) + (v(vf) + v(Xfilter.zero)) / $shunt"
lappend lines "wrdata pump_off.txt pump_current"
lappend lines "alter Vpd dc = 0"

lappend lines "dc Vload_cmp1 0.2 0.5 0.05"
lappend lines "let bias_current = i(Vload_cmp1) + v(ib_cmp1) / $shunt"
lappend lines "wrdata bias_on.txt bias_current"
lappend lines "alter Vbias_pd dc = [level 1]"
lappend lines "dc Vload_cmp1 0.2 0.5 0.05"
lappend lines "let bias_current = i(Vload_cmp1) + v(ib_cmp1) / $shunt"
lappend lines "wrdata bias_off.txt bias_current"
lappend lines ".endc" ".end"

if {[catch {run_deck pump_idle $lines} idle]} {
    puts stderr "pump: $idle"
    exit 1
}

# TABLES
proc sweep {file name {points 9}} {
    global dir
    set table [spice::read_table [file join $dir $file]]
    set values [spice::column $table $name]
    if {[llength $values] != $points} {
        return -code error "$file holds [llength $values] points of $name, not $points"
    }
    foreach value $values {
        if {$value != $value || abs($value) > 1} {
            return -code error "$file: $name has '$value'"
        }
    }
    return $values
}

proc worst {values} {
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# PULSE CURRENTS
# A pulse lasts tens of picoseconds, while the servo takes tens of
# nanoseconds, so a pulse sees the sink gate of the idle state. Each UP and DN
# current is the operating point with the sink gate held at its idle level
# for that setting and vf.
if {[catch {
    set lines [concat [list "pump pulse currents"] [device_lines]]
    lappend lines "Vhold_gate xpump.sink_gate 0 dc 0.2"
    lappend lines ".option rshunt=$shunt"
    lappend lines ".control"
    foreach setting $settings {
        lappend lines {*}[setting_lines $setting]
        foreach mv $sweep_mv gate [sweep icp${setting}_idle.txt sink_gate] {
            lappend lines "alter Vvf dc = [expr {$mv / 1000.0}]" "alter Vhold_gate dc = [format %.9g $gate]"
            foreach {state up dn} {up 1 0 dn 0 1} {
                lappend lines {*}[state_lines $up $dn] "op"
                lappend lines "let pulse_current = i(Vvf) + (v(vf) + v(Xfilter.zero)) / $shunt"
                lappend lines "echo pulse_current $setting $state $mv \$&pulse_current"
            }
        }
    }
    lappend lines ".endc" ".end"
    set pulse [run_deck pump_pulse $lines]
} message]} {
    puts stderr "pump: $message"
    exit 1
}

proc pulse_current {log setting state mv} {
    set found [regexp -all -inline -line "^pulse_current $setting $state $mv (\\S+)\$" $log]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        return -code error "no single $state current at icp $setting and $mv mV"
    }
    return [lindex $found 1]
}

# WAKE
# The servo starts from power-down with the sink too strong and must settle
# before the first pulse. Settled means the sink gate stays within 0.3 mV of
# its level at the end of the run, about 1 % of the sink current.
set wake_stop 150e-9
set lines [concat [list "pump wake"] [lmap line [device_lines] {
    expr {$line eq "Vpd pd_drive 0 0" ? "Vpd pd_drive 0 pwl(0 [level 1] 2n [level 1] 2.02n 0)" : $line}
}]]
lappend lines ".option rshunt=$shunt"
lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10"
foreach setting {0 3} {
    foreach mv $wake_mv {
        lappend lines {*}[setting_lines $setting] {*}[state_lines 0 0]
        lappend lines "alter Vvf dc = [expr {$mv / 1000.0}]"
        lappend lines "tran 10p [format %.6g $wake_stop] 0 100p"
        lappend lines "wrdata wake_icp${setting}_$mv.txt v(xpump.sink_gate) v(xpump.steer)"
        lappend lines {*}[split [spice::statistics_lines] \n]
    }
}
lappend lines ".endc" ".end"
if {[catch {run_deck pump_wake $lines} wake]} {
    puts stderr "pump: $wake"
    exit 1
}

# FIGURES
if {[catch {
    foreach setting $settings {
        set up_ua {}
        set dn_ua {}
        foreach mv $sweep_mv {
            lappend up_ua [expr {1e6 * [pulse_current [dict get $pulse log] $setting up $mv]}]
            lappend dn_ua [expr {-1e6 * [pulse_current [dict get $pulse log] $setting dn $mv]}]
        }
        set nominal [dict get $nominal_ua $setting]
        set mismatch {}
        set error {}
        foreach up $up_ua dn $dn_ua {
            lappend mismatch [expr {200.0 * ($up - $dn) / ($up + $dn)}]
            lappend error [expr {100.0 * ($up - $nominal) / $nominal}] [expr {100.0 * ($dn - $nominal) / $nominal}]
        }
        set servo_mv [lmap value [sweep icp${setting}_idle.txt servo_error] {expr {$value * 1e3}}]
        if {$setting == 1} {
            foreach mv $report_mv {
                set index [lsearch -exact $sweep_mv $mv]
                spice::figure up_ua_${mv}mv [format %.3f [lindex $up_ua $index]]
                spice::figure dn_ua_${mv}mv [format %.3f [lindex $dn_ua $index]]
            }
            spice::figure mismatch_pct [format %.3f [worst $mismatch]]
            spice::figure current_error_pct [format %.2f [worst $error]]
            spice::figure servo_error_mv [format %.2f [worst $servo_mv]]
            set dump_mv [lmap value [sweep icp1_idle.txt dump_error] {expr {$value * 1e3}}]
            spice::figure dump_error_mv [format %.2f [worst $dump_mv]]
            set leak_na [lmap value [sweep icp1_idle.txt pump_current] {expr {$value * 1e9}}]
            spice::figure vf_leak_na [format %.4f [worst $leak_na]]
            set middle [lsearch -exact $sweep_mv 350]
            spice::figure pump_uw [format %.2f [expr {[lindex [sweep icp1_idle.txt pump_supply] $middle] * $vdd * 1e6}]]
            spice::figure buffer_uw [format %.2f [expr {[lindex [sweep icp1_idle.txt buffer_supply] $middle] * $vdd * 1e6}]]
        } else {
            spice::figure mismatch_pct_icp$setting [format %.3f [worst $mismatch]]
            spice::figure current_error_pct_icp$setting [format %.2f [worst $error]]
            spice::figure servo_error_mv_icp$setting [format %.2f [worst $servo_mv]]
        }
    }

    set bandwidth {}
    foreach mv $report_mv {
        if {![regexp -line "^buffer_bandwidth $mv (\\S+)\$" [dict get $idle log] -> hertz]
            || ![string is double -strict $hertz]} {
            error "no buffer bandwidth at $mv mV"
        }
        lappend bandwidth [expr {$hertz / 1e6}]
    }
    spice::figure buffer_bw_mhz [format %.0f [tcl::mathfunc::min {*}$bandwidth]]

    set settle {}
    foreach setting {0 3} {
        foreach mv $wake_mv {
            set table [spice::read_table [file join $dir wake_icp${setting}_$mv.txt]]
            set times [spice::column $table time]
            if {abs([lindex $times end] - $wake_stop) > 1e-12} {
                error "the wake run at icp $setting and $mv mV ended at [lindex $times end] s"
            }
            lappend settle [measure::settling_time $times [spice::column $table v(xpump.sink_gate)] 2e-9 0.3e-3 50]
        }
    }
    spice::figure wake_ns [format %.1f [expr {1e9 * [tcl::mathfunc::max {*}$settle]}]]

    set off_na [lmap value [sweep pump_off.txt pump_current] {expr {$value * 1e9}}]
    spice::figure pump_off_na [format %.4f [worst $off_na]]

    set bias_error [lmap value [sweep bias_on.txt bias_current 7] {expr {100.0 * ($value - 10e-6) / 10e-6}}]
    spice::figure bias_error_pct [format %.2f [worst $bias_error]]
    set bias_off [lmap value [sweep bias_off.txt bias_current 7] {expr {$value * 1e9}}]
    spice::figure bias_off_na [format %.4f [worst $bias_off]]

    set cpu [expr {[dict get $idle cpu] + [dict get $pulse cpu] + [dict get $wake cpu]}]
    spice::figure cpu_s [format %.1f $cpu]
} message]} {
    puts stderr "pump: $message"
    exit 1
}
