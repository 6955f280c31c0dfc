set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl loopdeck.tcl]
source [file join $here .. tcl power.tcl]
source [file join $here .. scripts pump_table.tcl]
namespace import loopdeck::*

set corner [spice::corner]
set vdd [spice::vdd]
set ghz 4.0
set n 16
set nsel 2

# Band, code and gain at 4.0 GHz: at typical from this bench's own open runs,
# elsewhere from the vco bench's band curves, which put typical 41 LSB lower.
set starts {
    typical {band 4 code 246 hz_per_lsb 0.712e6}
    slow    {band 4 code 349 hz_per_lsb 0.483e6}
    fast    {band 4 code 457 hz_per_lsb 0.733e6}
}
set tolerance 0.0025                  ;# start frequency error accepted without a second open run
set active_cycles 2
set entry_cycles 5                    ;# from the standby request to sleep, with a cycle to spare
set force_cycles 7.5                  ;# the logic's own sleep comes at the sixth edge after reset
set settle_cycles 2
set standby_cycles 2
set vf_guess 0.3

if {![dict exists $starts $corner]} {
    puts stderr "power: no start point for corner '$corner'"
    exit 1
}
set band [dict get $starts $corner band]
set code [dict get $starts $corner code]
set hz_per_lsb [dict get $starts $corner hz_per_lsb]
if {[catch {
    set icp [lindex [pump_table_values [spice::read_file [file join $here .. rtl pump_table.svh]]] [expr {16 + $band}]]
    loopdeck::setup [dict create ghz $ghz n $n nsel $nsel icp $icp] {}
    set top [power::split_top [spice::read_file [file join $here .. spice giga_retain.spice]]]
} message]} {
    puts stderr "power: $message"
    exit 1
}
namespace upvar loopdeck tref tref prerun_stop prerun_stop reset_release reset_release

# Writes a loop deck, patches it for the split supplies, runs it and returns
# its table. The loop decks save fb inside the core, but fb is now a port of
# the core and lives on the top's net, so the deck saves xpll.fb and the table
# gives it under both names.
proc run_patched {name options plusargs extra} {
    global top
    set deck [loopdeck::write_deck $name $options]
    set text [string map {xpll.xcore.fb xpll.fb} [spice::read_file $deck]]
    set text [power::patch_deck $text $top $plusargs]
    set lines [power::literal [join $extra \n]]
    if {[llength $extra] > 0 && [regsub -all -line {^(\.option klu.*)$} $text "\\1\n$lines" text] != 1} {
        error "the deck has no single .option line for the extra lines"
    }
    spice::write_file $deck $text
    set table [lindex [loopdeck::collect [list [dict create name $name options $options job [spice::launch $deck]]]] 0]
    dict set table v(xpll.xcore.fb) [spice::column $table v(xpll.fb)]
    return $table
}

proc column {table name} {
    return [spice::column $table $name]
}

# Supply power of each share over whole reference cycles, in mW.
proc shares {table edges first count} {
    global vdd
    set times [column $table time]
    set result [dict create]
    foreach supply $power::supplies {
        dict set result $supply [expr {1e3 * $vdd * [power::cycle_mean $times [column $table i(v$supply)] $edges $first $count]}]
    }
    dict set result reference [expr {1e3 * $vdd * 10e-6}]
    return $result
}

proc print_shares {label shares} {
    foreach {name text} {core "pll_core" interface "logic's kit buffers" reference "iref from the SoC" bench "bench drivers of ref and rst_n, not counted"} {
        puts [format "%-8s %-45s %8.4f mW" $label $text [dict get $shares $name]]
    }
    puts [format "%-8s %-45s %8s" $label "co-simulated logic" "not estimated by this bench, the flow's power report gives it"]
}

proc total {shares} {
    return [expr {[dict get $shares core] + [dict get $shares interface] + [dict get $shares reference]}]
}

if {$corner eq "typical"} {
    # START IN LOCK
    # An open run at the start code gives the ring's frequency, vdac and the fb
    # edges that the ref is aligned to. A second open run corrects the code when
    # the first is more than tolerance off 4.0 GHz.
    if {[catch {
        power_up $band
        set table [run_patched open_$code [open_options $code $band $prerun_stop $vf_guess] {} {}]
        set hz [ring_frequency $table]
        if {abs($hz / ($ghz * 1e9) - 1) > $tolerance} {
            set next [expr {int(round($code + ($ghz * 1e9 - $hz) / $hz_per_lsb))}]
            if {$next < 16 || $next > 1007} {
                error "band $band needs code $next for $ghz GHz"
            }
            set vf [average_between $table xpll.xcore.vdac [expr {$prerun_stop / 2}] $prerun_stop]
            set table [run_patched open_$next [open_options $next $band $prerun_stop $vf] {} {}]
            set next_hz [ring_frequency $table]
            set hz_per_lsb [expr {($next_hz - $hz) / ($next - $code)}]
            set code $next
            set hz $next_hz
        }
        set vf [average_between $table xpll.xcore.vdac [expr {$prerun_stop / 2}] $prerun_stop]
        set align [alignment $table 0.0 [expr {1 + $hz_per_lsb * (512 - $code) / ($ghz * 1e9)}]]
    } message]} {
        puts stderr "power: start in lock: $message"
        exit 1
    }
    spice::figure band $band
    spice::figure start_code $code
    spice::figure start_ghz [format %.4f [expr {$hz / 1e9}]]

    # ACTIVE AND STANDBY ENTRY
    # The ref edge that the run is aligned to is the start-th after the reset
    # release. Standby is requested on the edge that ends the active cycles, and
    # the logic then freezes the counter, closes hold and asserts sleep.
    set start [dict get $align start]
    set request [expr {$start + $active_cycles}]
    set stop [expr {[dict get $align aligned] + ($active_cycles + $entry_cycles + $settle_cycles + $standby_cycles + 0.5) * $tref}]
    if {[catch {
        set table [run_patched entry [closed_options $code $band $vf $align $stop 50] [list +standby=$request] {}]
        set edges [from_time [edges_of $table ref] [expr {[dict get $align aligned] - 1e-12}]]
        set active [shares $table $edges 0 $active_cycles]
        set times [column $table time]
        set sleep_edge [measure::first_crossing $times [column $table v(xpll.sleep)] [expr {$vdd / 2}] rise \
                            [lindex $edges 0] [lindex $times end]]
        if {$sleep_edge eq ""} {error "the logic never asserted sleep"}
        set first [expr {[power::edge_after $edges $sleep_edge] + $settle_cycles}]
        set standby [shares $table $edges $first $standby_cycles]
        set errors [measure::phase_errors [lrange $edges 0 $active_cycles] [edges_of $table xpll.xcore.fb]]
    } message]} {
        puts stderr "power: $message"
        exit 1
    }
    print_shares active $active
    print_shares standby $standby
    spice::figure active_phase_error_ps [format %.2f [expr {1e12 * [measure::worst_abs [lmap pair $errors {lindex $pair 1}]]}]]
    spice::figure sleep_cycle [format %.2f [expr {($sleep_edge - [lindex $edges 0]) / $tref}]]
    spice::figure active_mw [format %.4f [total $active]]
    spice::figure active_core_mw [format %.4f [dict get $active core]]
    spice::figure active_interface_mw [format %.4f [dict get $active interface]]
} else {
    # START IN STANDBY
    # Away from typical only the standby power is asked for. The run starts
    # from the supply ramp and the power-up run's state, and from the first step
    # the sleep line is also held high from outside until the logic, which asks
    # for standby at its first edge, drives it high itself. The analog is
    # asleep from the start, so the figure is taken from the first edge after
    # the release. The ring never runs, and 25 steps a ring cycle are enough.
    set release [expr {[open_ref_delay] + $force_cycles * $tref}]
    set stop [expr {$release + ($standby_cycles + 1.5) * $tref}]
    set force "Bforce_sleep 0 xpll.sleep I = (time > 0 && time < $release) ? 1.0 * ({vdd} - V(xpll.sleep)) : 0"
    if {[catch {
        power_up $band
        set options [dict create code $code band $band track 1 start 1 ref_delay [open_ref_delay] stop $stop \
                         steps_per_cycle 25 nsel $nsel icp $icp kick {} vf $vf_guess]
        set table [run_patched asleep $options [list +standby=1] [list $force]]
        set times [column $table time]
        set edges [edges_of $table ref]
        set bridge [measure::first_crossing $times [column $table v(xpll.xlogic.sleep_bridge)] [expr {$vdd / 2}] rise \
                        [lindex $times 0] [lindex $times end]]
        if {$bridge eq "" || $bridge > $release - $tref} {
            error "the logic did not assert sleep a cycle before the outside hold was let go"
        }
        set standby [shares $table $edges [power::edge_after $edges $release] $standby_cycles]
    } message]} {
        puts stderr "power: $message"
        exit 1
    }
    print_shares standby $standby
    spice::figure sleep_cycle [format %.2f [expr {($bridge - [lindex $edges 0]) / $tref}]]
}

# FIGURES
spice::figure standby_mw [format %.4f [total $standby]]
spice::figure standby_core_mw [format %.4f [dict get $standby core]]
spice::figure standby_interface_mw [format %.4f [dict get $standby interface]]
set cpu 0.0
foreach {name points seconds} $loopdeck::statistics {
    spice::figure steps_$name $points
    set cpu [expr {$cpu + $seconds}]
}
spice::figure cpu_s [format %.1f $cpu]
