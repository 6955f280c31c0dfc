set here [file dirname [file normalize [info script]]]
foreach file {spice measure modelfit ringdeck loopdeck comparator blocks modelrun} {
    source [file join $here .. tcl $file.tcl]
}

set corner [spice::corner]
if {![dict exists $loopdeck::plan $corner]} {
    puts stderr "model: no plan for corner '$corner'"
    exit 1
}
set plan [dict get $loopdeck::plan $corner]
set band [dict get $plan band]
set ghz [dict get $plan ghz]
set ringdeck::cycles 3
set ringdeck::steps 36

# FOR THE LOOP BENCH
# With "--for-loop FILE BAND VF PARENT" only the cheap measurements run, at the
# loop's band and the vf of its preset, and their results go to FILE for the
# loop bench: no impulse sensitivity and no noise runs but the comparator's,
# the comparators without mismatch as in the loop's deck, and no gain deck at
# the loop's band, whose gain comes from the loop's own fit. The other bands
# are still run, because the model's report needs all eight. No new run
# starts once the loop bench's process (PARENT) has ended.
if {[lindex $argv 0] eq "--for-loop"} {
    lassign [lrange $argv 1 end] output band vf blocks::parent
    set jobs {}
    foreach other {0 1 2 3 4 5 6 7} {
        if {$other != $band} {
            lappend jobs [blocks::ring_gain_job $other {}]
        }
    }
    lappend jobs [blocks::dac_job $band] [blocks::pump_idle_job] [blocks::pump_job {} [list expr $vf] [dict get $plan icp]] \
        [blocks::comparator_job comparator1 dac [list expr $vf] modelrun::dac_lsb] \
        [blocks::step_job $band] \
        [blocks::code_path_job $band [dict get $plan nsel]] \
        [blocks::divider_job $ghz [dict get $plan nsel] [dict get $plan n]] \
        [blocks::pfd_job] [blocks::hold_job] [blocks::duty_job $ghz]
    set status [catch {
        blocks::run_jobs $jobs
        dict set blocks::values comparator1 [modelrun::nominal_comparator [blocks::value comparator1] \
                                                 [blocks::comparator_capacitance $vf]]
    } message]
    spice::write_file $output.part [list status $status message $message values $blocks::values \
                                        statistics $blocks::statistics]
    file rename -force $output.part $output
    exit $status
}

# LOOP BAND
# Band search picks the band whose codes reach the target, and at a supply and
# temperature crossing that need not be the plan's band (band 4 at slow runs
# 5.3 to 6.0 GHz at 0.665 V and -20 C). The plan's band runs first and keeps the
# loop when its codes 0 to 1023 reach the target. Otherwise the other bands run
# and the loop takes the one whose code for the target lies nearest 512, which
# then runs again at the loop's precision.
proc target_code {band} {
    global ghz
    return [blocks::code_for [blocks::value ring_b$band] [expr {$ghz * 1e9}]]
}

proc reaches {band} {
    if {[catch {target_code $band} code]} {
        return 0
    }
    return [expr {$code >= 0 && $code <= 1023}]
}

proc loop_band {band} {
    global ghz
    blocks::run_jobs [list [blocks::ring_gain_job $band $band] [blocks::pump_idle_job]]
    if {[reaches $band]} {
        return $band
    }
    set others [lmap other {0 1 2 3 4 5 6 7} {
        if {$other == $band} continue
        blocks::ring_gain_job $other $band
    }]
    blocks::run_jobs $others
    set chosen {}
    foreach other {0 1 2 3 4 5 6 7} {
        if {[reaches $other] && ($chosen eq {} || abs([target_code $other] - 512) < abs([target_code $chosen] - 512))} {
            set chosen $other
        }
    }
    if {$chosen eq {}} {
        return -code error "no band reaches $ghz GHz at codes 0 to 1023"
    }
    set frequencies [dict get [blocks::value ring_b$band] frequencies]
    puts "band $band runs [format %.3f [expr {[dict get $frequencies 0] / 1e9}]] to\
        [format %.3f [expr {[dict get $frequencies 1023] / 1e9}]] GHz,\
        so the loop takes band $chosen at code [format %.0f [target_code $chosen]]"
    set measured [dict get [blocks::value ring_b$chosen] frequencies]
    dict unset blocks::values ring_b$chosen
    blocks::run_jobs [list [blocks::ring_gain_job $chosen $chosen $measured]]
    return $chosen
}

# RUNS
# The loop's band at this corner carries the impulse sensitivity, the code
# step and the bias-path noise, and the pump's and comparator's vf come from
# its gain. Jobs start in the order listed as they become ready, so the kick
# run, the longest, starts at once.
if {[catch {
    set band [loop_band $band]
    set lock_vf [list modelrun::lock_vf ring_b$band $ghz]
    set jobs [list [blocks::dac_job $band] [blocks::isf_job $band] [blocks::ring_noise_job] \
                  [blocks::pump_job [list ring_b$band dac] $lock_vf [dict get $plan icp]]]
    foreach other {0 1 2 3 4 5 6 7} {
        if {![dict exists $blocks::values ring_b$other]} {
            lappend jobs [blocks::ring_gain_job $other $band]
        }
    }
    lappend jobs [blocks::step_job $band ring_b$band] [blocks::code_path_job $band [dict get $plan nsel]] \
        [blocks::divider_job $ghz [dict get $plan nsel] [dict get $plan n]] \
        [blocks::pfd_job] [blocks::hold_job] [blocks::duty_job $ghz]
    blocks::run_jobs $jobs
    dict set blocks::values comparator1 [blocks::comparator_seeds {1 2 3 4 5 6 7 8} [uplevel #0 $lock_vf] \
                                             [modelrun::dac_lsb]]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# PARAMETERS
if {[catch {
    set bands [lmap other {0 1 2 3 4 5 6 7} {dict get [blocks::value ring_b$other] frequencies}]
    set parameters [modelrun::parameters $bands $band $ghz [dict get $plan icp] [blocks::value isf] \
                        [blocks::value ring_noise]]
    set file [file join [spice::run_dir] model_parameters.json]
    modelrun::write_parameters $file $parameters \
        "model bench (benches/model.tcl) at the $corner corner, [modelrun::source_revision]"
    modelrun::print_figures $parameters
    spice::figure isf_linearity_pct [format %.2f [dict get [blocks::value isf] linearity_pct]]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# MODEL
if {[catch {modelrun::report $file {}} figures]} {
    puts stderr "model: $figures"
    exit 1
}
dict for {name value} $figures {
    if {$name ne "cpu_s"} {
        spice::figure $name $value
    }
}
foreach {name points cpu} $blocks::statistics {
    spice::figure cpu_s_$name [format %.1f $cpu]
}
spice::figure cpu_s [format %.1f [expr {[blocks::cpu_seconds] + $modelrun::cpu}]]
