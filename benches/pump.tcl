source [file join [file dirname [info script]] .. tcl spice.tcl]

set dir [spice::run_dir]
set vdd [spice::vdd]

set settings {0 1 3}
set nominal_ua {0 12.5 1 25.0 2 37.5 3 50.0}
set sweep_mv {150 200 250 300 350 400 450 500 550}
set report_mv {150 350 550}
set states {
    idle {up 0 dn 0}
    up   {up 1 dn 0}
    dn   {up 0 dn 1}
}

# DEVICE UNDER TEST
# Every digital input comes through a kit buffer. The bias outputs that feed no
# block here sit on voltage sources at the middle of the receiving diodes' range.
set controls {up upb dn dnb icp0 icp1 pd bias_pd}
set lines [list "pump dc sweep"]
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

# The first operating point fails to converge without a shunt on every node.
# Figures add back the shunt currents of vf, the filter's inner node and ib_cmp1.
set shunt 1e9
lappend lines ".option rshunt=$shunt"

# SWEEPS
proc level {bit} {
    global vdd
    return [expr {$bit ? $vdd : 0}]
}

lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10"
foreach setting $settings {
    lappend lines "alter Vicp0 dc = [level [expr {$setting & 1}]]"
    lappend lines "alter Vicp1 dc = [level [expr {($setting >> 1) & 1}]]"
    foreach {state bits} $states {
        set up [dict get $bits up]
        set dn [dict get $bits dn]
        lappend lines "alter Vup dc = [level $up]" "alter Vupb dc = [level [expr {!$up}]]"
        lappend lines "alter Vdn dc = [level $dn]" "alter Vdnb dc = [level [expr {!$dn}]]"
        lappend lines "dc Vvf [lindex $sweep_mv 0]m [lindex $sweep_mv end]m 50m"
        lappend lines "let pump_current = i(Vvf) + (v(vf) + v(Xfilter.zero)) / $shunt"
        lappend lines "let dump_error = v(dump) - v(vf)"
        lappend lines "let pump_supply = i(Vpump_supply)" "let buffer_supply = i(Vbuffer_supply)"
        lappend lines "wrdata icp${setting}_$state.txt pump_current dump_error pump_supply buffer_supply"
    }
}

# BUFFER BANDWIDTH
lappend lines "alter Vicp0 dc = [level 1]" "alter Vicp1 dc = 0"
lappend lines "alter Vup dc = 0" "alter Vupb dc = [level 1]" "alter Vdn dc = 0" "alter Vdnb dc = [level 1]"
foreach mv $report_mv {
    lappend lines "alter Vvf dc = [expr {$mv / 1000.0}]"
    lappend lines "ac dec 20 10meg 100g"
    lappend lines "let follow_db = db(v(dump))"
    lappend lines "meas ac bandwidth_$mv when follow_db=-3 fall=1"
    lappend lines "echo buffer_bandwidth $mv \$&bandwidth_$mv"
}

# POWER DOWN
# Standby holds UP and DN low, as the disabled PFD does.
lappend lines "alter Vicp0 dc = [level 1]" "alter Vicp1 dc = 0"
lappend lines "alter Vup dc = 0" "alter Vupb dc = [level 1]" "alter Vdn dc = 0" "alter Vdnb dc = [level 1]"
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

set deck [file join $dir pump_dc.sp]
spice::write_file $deck [join $lines \n]\n
if {[catch {spice::run $deck} result]} {
    puts stderr "pump: $result"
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

# FIGURES
if {[catch {
    foreach setting $settings {
        set up_ua {}
        foreach value [sweep icp${setting}_up.txt pump_current] {
            lappend up_ua [expr {$value * 1e6}]
        }
        set dn_ua {}
        foreach value [sweep icp${setting}_dn.txt pump_current] {
            lappend dn_ua [expr {-$value * 1e6}]
        }
        set nominal [dict get $nominal_ua $setting]
        set mismatch {}
        set error {}
        foreach up $up_ua dn $dn_ua {
            lappend mismatch [expr {200.0 * ($up - $dn) / ($up + $dn)}]
            lappend error [expr {100.0 * ($up - $nominal) / $nominal}] [expr {100.0 * ($dn - $nominal) / $nominal}]
        }
        if {$setting == 1} {
            foreach mv $report_mv {
                set index [lsearch -exact $sweep_mv $mv]
                spice::figure up_ua_${mv}mv [format %.3f [lindex $up_ua $index]]
                spice::figure dn_ua_${mv}mv [format %.3f [lindex $dn_ua $index]]
            }
            spice::figure mismatch_pct [format %.3f [worst $mismatch]]
            spice::figure current_error_pct [format %.2f [worst $error]]
            set dump_mv {}
            foreach value [sweep icp1_idle.txt dump_error] {
                lappend dump_mv [expr {$value * 1e3}]
            }
            spice::figure dump_error_mv [format %.2f [worst $dump_mv]]
            set leak_na {}
            foreach value [sweep icp1_idle.txt pump_current] {
                lappend leak_na [expr {$value * 1e9}]
            }
            spice::figure vf_leak_na [format %.4f [worst $leak_na]]
            set middle [lsearch -exact $sweep_mv 350]
            spice::figure pump_uw [format %.2f [expr {[lindex [sweep icp1_idle.txt pump_supply] $middle] * $vdd * 1e6}]]
            spice::figure buffer_uw [format %.2f [expr {[lindex [sweep icp1_idle.txt buffer_supply] $middle] * $vdd * 1e6}]]
        } else {
            spice::figure mismatch_pct_icp$setting [format %.3f [worst $mismatch]]
            spice::figure current_error_pct_icp$setting [format %.2f [worst $error]]
        }
    }

    set bandwidth {}
    foreach mv $report_mv {
        if {![regexp -line "^buffer_bandwidth $mv (\\S+)\$" [dict get $result log] -> hertz]
            || ![string is double -strict $hertz]} {
            error "no buffer bandwidth at $mv mV"
        }
        lappend bandwidth [expr {$hertz / 1e6}]
    }
    spice::figure buffer_bw_mhz [format %.0f [tcl::mathfunc::min {*}$bandwidth]]

    set off_na {}
    foreach value [sweep pump_off.txt pump_current] {
        lappend off_na [expr {$value * 1e9}]
    }
    spice::figure pump_off_na [format %.4f [worst $off_na]]

    set bias_error {}
    foreach value [sweep bias_on.txt bias_current 7] {
        lappend bias_error [expr {100.0 * ($value - 10e-6) / 10e-6}]
    }
    spice::figure bias_error_pct [format %.2f [worst $bias_error]]
    set bias_off {}
    foreach value [sweep bias_off.txt bias_current 7] {
        lappend bias_off [expr {$value * 1e9}]
    }
    spice::figure bias_off_na [format %.4f [worst $bias_off]]
} message]} {
    puts stderr "pump: $message"
    exit 1
}
