source [file join [file dirname [info script]] .. tcl spice.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]

set dir [spice::run_dir]
set vdd [spice::vdd]

set period 4e-9
set edge 20e-12
set enable_at 8.5e-9
set offsets_ps {-40 -10 0 10 40}

# STIMULUS
# Two cycles run disabled with fb 1 ns late, one settles at zero offset, then
# each offset gets one reference cycle.
set ref_starts {}
set fb_starts {}
for {set k 0} {$k < 2} {incr k} {
    lappend ref_starts [expr {1e-9 + $k * $period}]
    lappend fb_starts [expr {2e-9 + $k * $period}]
}
set cycles [concat 0 $offsets_ps]
foreach offset $cycles {
    set start [expr {1e-9 + [llength $ref_starts] * $period}]
    lappend ref_starts $start
    lappend fb_starts [expr {$start + $offset * 1e-12}]
}
set stop [expr {[lindex $ref_starts end] + $period}]

proc clock_pwl {starts} {
    global period edge vdd
    set points {0 0}
    foreach start $starts {
        set fall [expr {$start + $period / 2}]
        lappend points $start 0 [expr {$start + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0
    }
    return [join [lmap value $points {format %.6g $value}]]
}

# DECK
set lines [list "pfd offsets"]
lappend lines [spice::preamble]
lappend lines "Vsupply vdd 0 {vdd}"
lappend lines "Vref ref_drive 0 pwl([clock_pwl $ref_starts])"
lappend lines "Vfb fb_drive 0 pwl([clock_pwl $fb_starts])"
lappend lines "Ven en_drive 0 pwl(0 0 [format %.6g $enable_at] 0 [format %.6g [expr {$enable_at + $edge}]] {vdd})"
foreach name {ref fb en} {
    lappend lines "Xdrive_$name 0 vdd ${name}_drive $name BUFx2_ASAP7_75t_R"
}
lappend lines "Vpfd vdd_pfd 0 {vdd}"
lappend lines "Xpfd ref fb en up upb dn dnb vdd_pfd 0 pfd"

# Each output carries the pump switch gate that it drives in the core, with
# source and drain held at the middle of the vf range.
lappend lines "Vswitch switch 0 0.35"
foreach name {up upb} {
    lappend lines "Nload_$name switch $name switch vdd pmos_lvt l=20n nfin=32"
}
foreach name {dn dnb} {
    lappend lines "Nload_$name switch $name switch 0 nmos_lvt l=20n nfin=16"
}
foreach name {up upb dn dnb} {
    lappend lines "Cwire_$name $name 0 {wire_cap}"
}

lappend lines ".tran 2p [format %.6g $stop]"
lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10" "run"
lappend lines {*}[split [spice::statistics_lines] \n]
lappend lines "wrdata pfd.txt v(up) v(upb) v(dn) v(dnb) v(en) i(vpfd)"
lappend lines ".endc" ".end"

set deck [file join $dir pfd.sp]
spice::write_file $deck [join $lines \n]\n
if {[catch {spice::run $deck} result]} {
    puts stderr "pfd: $result"
    exit 1
}

# PULSES
proc pulses {times values} {
    global vdd
    set hysteresis [expr {0.1 * $vdd}]
    set rises [measure::edges $times $values [expr {$vdd / 2}] rise $hysteresis]
    set falls [measure::edges $times $values [expr {$vdd / 2}] fall $hysteresis]
    set result {}
    foreach rise $rises {
        set index [lsearch -sorted -real -bisect $falls $rise]
        set fall [lindex $falls [expr {$index + 1}]]
        if {$fall eq ""} {
            return -code error "a pulse rising at $rise never falls"
        }
        lappend result [list $rise $fall]
    }
    return $result
}

proc pulse_in_cycle {pulses start} {
    global period
    set found {}
    foreach pulse $pulses {
        lassign $pulse rise fall
        if {$rise > $start - $period / 4 && $rise < $start + $period / 4} {
            lappend found [expr {($fall - $rise) * 1e12}]
        }
    }
    if {[llength $found] != 1} {
        return -code error "[llength $found] pulses near the edge at $start, not 1"
    }
    return [lindex $found 0]
}

# The worst distance from an edge of one output to the opposite edge of its
# complement.
proc worst_skew {times true complement} {
    global vdd
    set level [expr {$vdd / 2}]
    set hysteresis [expr {0.1 * $vdd}]
    set worst 0.0
    foreach {direction opposite} {rise fall fall rise} {
        set edges [measure::edges $times $true $level $direction $hysteresis]
        set others [measure::edges $times $complement $level $opposite $hysteresis]
        if {[llength $edges] != [llength $others] || [llength $edges] == 0} {
            return -code error "[llength $edges] $direction edges against [llength $others] complement edges"
        }
        foreach a $edges b $others {
            if {abs($b - $a) > abs($worst)} {
                set worst [expr {$b - $a}]
            }
        }
    }
    return [expr {$worst * 1e12}]
}

# FIGURES
if {[catch {
    set table [spice::read_table [file join $dir pfd.txt]]
    set times [spice::column $table time]
    set up [spice::column $table v(up)]
    set dn [spice::column $table v(dn)]
    set up_pulses [pulses $times $up]
    set dn_pulses [pulses $times $dn]

    # Outputs while disabled, after the supply and buffers have settled
    set disabled 0.0
    foreach t $times u $up d $dn {
        if {$t > 0.5e-9 && $t < $enable_at} {
            set disabled [expr {max($disabled, $u, $d)}]
        }
    }

    set starts [lrange $ref_starts 2 end]
    set figures {}
    foreach offset $cycles start $starts {
        set up_ps [pulse_in_cycle $up_pulses $start]
        set dn_ps [pulse_in_cycle $dn_pulses $start]
        dict set figures $offset [list $up_ps $dn_ps]
    }
    foreach offset $offsets_ps {
        lassign [dict get $figures $offset] up_ps dn_ps
        set tag [expr {$offset < 0 ? "m[expr {-$offset}]" : ($offset > 0 ? "p$offset" : "0")}]
        spice::figure up_ps_$tag [format %.2f $up_ps]
        spice::figure dn_ps_$tag [format %.2f $dn_ps]
        spice::figure net_ps_$tag [format %.2f [expr {$up_ps - $dn_ps}]]
    }
    lassign [dict get $figures 0] up_ps dn_ps
    spice::figure reset_ps [format %.2f [expr {min($up_ps, $dn_ps)}]]
    set skew_up [worst_skew $times $up [spice::column $table v(upb)]]
    set skew_dn [worst_skew $times $dn [spice::column $table v(dnb)]]
    spice::figure skew_ps [format %.2f [expr {abs($skew_up) > abs($skew_dn) ? $skew_up : $skew_dn}]]
    spice::figure disabled_mv [format %.2f [expr {$disabled * 1e3}]]

    # Supply power over the enabled cycles, loads included
    set current [spice::column $table i(vpfd)]
    set start [lindex $starts 0]
    set charge 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $current 0 end-1] i1 [lrange $current 1 end] {
        if {$t0 >= $start && $t1 <= $stop} {
            set charge [expr {$charge - 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
        }
    }
    spice::figure power_uw [format %.2f [expr {1e6 * $vdd * $charge / ($stop - $start)}]]
    spice::figure tran_points [dict get $result points]
    spice::figure cpu_s [format %.1f [dict get $result cpu]]
} message]} {
    puts stderr "pfd: $message"
    exit 1
}
