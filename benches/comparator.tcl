source [file join [file dirname [info script]] .. tcl spice.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl comparator.tcl]

set dir [spice::run_dir]
set corner [spice::corner]
set vdd [spice::vdd]
set seeds {1 2 3 4 5 6 7 8}

# Codes where the loop runs settled (3.5 GHz at typical, 4.0 GHz at slow).
# The fast corner has no loop run yet, so it takes the middle code.
set lock_codes {typical 329 slow 373 fast 512}
if {![dict exists $lock_codes $corner]} {
    error "no lock code for corner '$corner'"
}
set lock_code [dict get $lock_codes $corner]
set codes [list 0 $lock_code 1023]

# Search steps in LSB, first and last. The lock common mode is searched from
# zero. The ends of the range start from the same seed's offset at lock,
# because the offset changes little with common mode. A search whose bracket
# stays open runs again with the wide steps, and then with the widest. Seed 3
# with fast transistors and the resistors at x1.15 decides the right way at
# 20 mV but not at 1 mV, beyond the wide steps' reach of about 4 LSB.
set lock_steps {0.25 0.015625}
set lock_wide {2 0.015625}
set lock_widest {64 0.015625}
set end_steps {0.05 0.0125}
set end_wide {0.5 0.015625}
set end_widest {16 0.015625}

set cpu 0.0
set points 0
proc account {run} {
    global cpu points
    set cpu [expr {$cpu + [dict get $run cpu]}]
    incr points [dict get $run points]
}

# DAC END POINTS
# A deck with no operating point runs once more with 10 GOhm on every node, as
# the dac bench's seeds do. At fast, 0.665 V and -20 C that shunt moved vdac by
# 12 uV at code 0 and 53 uV at code 1023, and the LSB by 1.7 parts in 1e4.
set retry_shunt 1e10
set dac [comparator::dac_deck [file join $dir dac.spice] $codes]
if {[catch {spice::run [dict get $dac deck]} run]} {
    puts "dac end points: $run; running again at rshunt $retry_shunt"
    if {[regexp {cpu ([0-9.]+) ([0-9.]+)} [spice::read_file [file join $dir dac.time]] -> user system]} {
        set cpu [expr {$cpu + $user + $system}]
    }
    set dac [comparator::dac_deck [file join $dir dac_retry.spice] $codes $retry_shunt]
    set run [spice::run [dict get $dac deck]]
    spice::figure dac_retried 1
}
account $run
set vdac [comparator::read_vdac [dict get $dac table] $codes]
set lsb [comparator::lsb [dict get $vdac 0] [dict get $vdac 1023]]
set commons [list [dict get $vdac $lock_code] [dict get $vdac 0] [dict get $vdac 1023]]
set common_names {lock low high}

# SEARCHES
set lock_jobs [lmap seed $seeds {list $seed lock [lindex $commons 0] 0}]
set first [comparator::searches $dir $lock_jobs $lsb $lock_steps $lock_wide {} $lock_widest]
set end_jobs {}
foreach seed $seeds job $lock_jobs {
    set start [dict get $first results $job offset]
    foreach name {low high} common [lrange $commons 1 2] {
        lappend end_jobs [list $seed $name $common $start]
    }
}
set second [comparator::searches $dir $end_jobs $lsb $end_steps $end_wide {} $end_widest]
set outcome [dict merge [dict get $first results] [dict get $second results]]
foreach run [concat [dict get $first runs] [dict get $second runs]] {
    account $run
}
set fine_runs [expr {[dict get $first fine] + [dict get $second fine]}]
set wide_runs [expr {[dict get $first wide] + [dict get $second wide]}]

# OFFSETS AND CHARGE
set worst_offsets {}
set charges {}
set delays {}
set powers {}
set by_common [dict create]
foreach seed $seeds {
    set offsets {}
    dict for {job result} $outcome {
        lassign $job job_seed name
        if {$job_seed != $seed} continue
        set offset [expr {[dict get $result offset] / $lsb}]
        lappend offsets $offset
        dict lappend by_common $name $offset
        lappend charges [dict get $result charge]
        lappend powers [dict get $result power]
        puts [format "seed %d %-4s offset %+.4f LSB (bracket %.4f LSB)  charge %+.1f aC" \
                  $seed $name $offset [expr {[dict get $result width] / $lsb}] [expr {1e18 * [dict get $result charge]}]]
        foreach d [dict get $result decisions] {
            if {[dict get $d delay] ne ""} {lappend delays [dict get $d delay]}
        }
    }
    lappend worst_offsets [measure::worst_abs $offsets]
}
if {[llength $delays] == 0} {
    error "q never changed in any search run"
}
set delay [tcl::mathfunc::max {*}$delays]

# NOISE
# Nominal operating points at the lock common mode
set noise_dir [file join $dir noise]
file mkdir $noise_dir
spice::figure noise_shunt_ohm [comparator::noise_runs $noise_dir [lindex $commons 0]]
set parts [comparator::noise_parts $noise_dir]
set sampled 0.0
foreach {name pair} $comparator::stores {
    set sampled [expr {$sampled + [dict get $parts $name]}]
}
set noise [expr {sqrt([dict get $parts amplify] + $sampled)}]

# FIGURES
proc lsb_figure {name power} {
    global lsb
    spice::figure $name [format %.3f [expr {sqrt($power) / $lsb}]]
}

spice::figure lsb_mv [format %.5f [expr {1e3 * $lsb}]]
foreach name $common_names common $commons {
    spice::figure common_mv_$name [format %.1f [expr {1e3 * $common}]]
}
foreach seed $seeds offset $worst_offsets {
    spice::figure offset_lsb_seed$seed [format %.4f $offset]
}
foreach name $common_names {
    spice::figure offset_lsb_$name [format %.4f [expr {abs([measure::worst_abs [dict get $by_common $name]])}]]
}
spice::figure offset_lsb [format %.4f [expr {abs([measure::worst_abs $worst_offsets])}]]
spice::figure wide_searches $wide_runs
spice::figure fine_step_runs $fine_runs
spice::figure vf_charge_af [format %.2f [expr {1e18 * [measure::worst_abs $charges]}]]
spice::figure sample_ff [format %.3f [expr {1e15 * [dict get $parts capacitance]}]]
spice::figure decision_ps [format %.1f [expr {1e12 * $delay}]]
spice::figure power_uw [format %.1f [expr {1e6 * [measure::mean $powers]}]]
spice::figure gain_latch [format %.1f [dict get $parts gain]]
lsb_figure noise_amplify_lsb [dict get $parts amplify]
lsb_figure noise_ktc_lsb $sampled
lsb_figure noise_lsb [expr {$noise ** 2}]
spice::figure noise_uv [format %.2f [expr {1e6 * $noise}]]
spice::figure points $points
spice::figure cpu_s [format %.1f $cpu]
