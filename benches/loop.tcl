set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl loopdeck.tcl]
foreach file {modelfit ringdeck comparator blocks modelrun} {
    source [file join $here .. tcl $file.tcl]
}
namespace import loopdeck::*

# CORNER PLAN
set plan $loopdeck::plan
set corner [spice::corner]
if {![dict exists $plan $corner]} {
    puts stderr "loop: no plan for corner '$corner'"
    exit 1
}
set target [dict get $plan $corner]
set n [dict get $target n]
set ghz [dict get $target ghz]
set target_hz [expr {$ghz * 1e9}]
namespace upvar loopdeck tref tref reset_release reset_release prerun_stop prerun_stop

# RUN TIMING
# The settling run has the oscillator and the dividers behavioural. The runs
# in lock are the whole deck on transistors, started from the settling run's
# last state: the one at 200 steps a ring cycle gives the jitter, and the two
# started 10 ps late and early only show the sign of the correction, so they
# run at 50.
set window 32
set start_error 40e-12
set small_error 5e-12
set small_cycles 40
set sign_error 10e-12
set transistor_cycles 10
set fine_steps 200
set coarse_steps 50
set settle_cycles [settling_length [dict get $target model_settle_cycles] $window]
# The settling deck has no waveform at the ring's rate, but every fb edge
# passes a kit buffer whose gate charges are far below chgtol, so the truncation
# error never shortens the step across it. A 20 ps cap crossed a whole edge in
# one step and stopped the run with "timestep too small" wherever fb fell
# outside fixed step windows, and 5 ps carries every edge through.
set settle_tmax 5e-12
# Trapezoidal integration slows a ring by about (2 pi / steps)^2 / 12; at 50
# steps a cycle the runs measured 0.19 % against 200, which sets the first
# guess of the code at the finer step.
set warp_guess 0.0019

# Blocks that GIGA_MODELS names run as behavioural stand-ins in the transistor
# runs, for bring-up.
set swaps {}
if {[info exists env(GIGA_MODELS)]} {
    set swaps [regexp -all -inline {\S+} $env(GIGA_MODELS)]
}

if {[catch {loopdeck::setup $target $swaps} message]} {
    puts stderr "loop: $message"
    exit 1
}

proc stop_bench {message} {
    puts stderr "loop: $message"
    exit 1
}

# POWER-UP
set band [dict get $target band]
if {[catch {power_up $band} message]} {
    stop_bench "power-up run at the $corner corner: $message"
}

# GAIN FIT
# Two codes at the planned band give the gain and the code of the target; a
# target beyond the band's middle three quarters moves the fit one band over.
set fit_low 384
set fit_high 640
set fit_vf 0.3                    ;# near vdac at mid code: the plan's range is 0.2 to 0.43 V
for {set attempt 0} {$attempt < 3} {incr attempt} {
    set tables [simulate [list fit_b${band}_$fit_low [open_options $fit_low $band $prerun_stop $fit_vf] \
                              fit_b${band}_$fit_high [open_options $fit_high $band $prerun_stop $fit_vf]]]
    set low [ring_frequency [lindex $tables 0]]
    set high [ring_frequency [lindex $tables 1]]
    set vdac_low [level_before_falls [lindex $tables 0] xpll.xcore.vdac [expr {$prerun_stop / 2}]]
    set vdac_high [level_before_falls [lindex $tables 1] xpll.xcore.vdac [expr {$prerun_stop / 2}]]
    set hz_per_lsb [expr {($high - $low) / ($fit_high - $fit_low)}]
    if {$hz_per_lsb <= 0} {
        stop_bench "the ring does not speed up with the code ($hz_per_lsb Hz per LSB)"
    }
    set preset [expr {int(round($fit_low + ($target_hz - $low) / $hz_per_lsb))}]
    if {$preset < 128 && $band > 0} {
        incr band -1
    } elseif {$preset > 895 && $band < 7} {
        incr band
    } else {
        break
    }
}
if {$preset < 16 || $preset > 1007} {
    stop_bench "band $band needs code $preset for $ghz GHz"
}
set vdac_per_lsb [expr {($vdac_high - $vdac_low) / double($fit_high - $fit_low)}]
proc fit_hz {code} {
    global low hz_per_lsb fit_low
    return [expr {$low + $hz_per_lsb * ($code - $fit_low)}]
}
proc fit_vdac {code} {
    global vdac_low vdac_per_lsb fit_low
    return [expr {$vdac_low + $vdac_per_lsb * ($code - $fit_low)}]
}
# The pump runs at the register block's reset setting for the fitted band.
set icp [pump_setting [dict get $target nsel] $band]
set loopdeck::icp $icp
spice::figure band $band
spice::figure icp $icp
spice::figure fit_mhz_per_lsb [format %.4f [expr {$hz_per_lsb / 1e6}]]
spice::figure preset_code $preset

# FINE-STEP FREQUENCY
# The runs in lock read their jitter at 200 steps a ring cycle, where the ring
# runs faster than the 50-step fit, so the fine run sits at the fit's code less
# the guessed warp. The behavioural ring is anchored on it, and the run in
# lock is aligned on its fb edges.
set fine_code [expr {int(round($preset - $warp_guess * $target_hz / $hz_per_lsb))}]
set fine_jobs [launch [list fine_open [open_options $fine_code $band $prerun_stop [fit_vdac $fine_code] $fine_steps]]]

# BLOCK MEASUREMENTS FOR THE MODEL
# The model bench's cheap measurements run in their own process beside the
# transistor runs, at most two ngspice runs at a time and one fewer than the
# bench's job limit, and never ahead of them.
set blocks_file [file join [spice::run_dir] blocks.txt]
set blocks_status [file join [spice::run_dir] blocks.status]
file delete $blocks_file $blocks_status
set child [list env GIGA_JOBS=[expr {max(1, min([spice::job_limit] - 1, 2))}] tclsh [file join $here model.tcl] \
               --for-loop $blocks_file $band [fit_vdac $preset] [pid]]
exec bash -c "[join [lmap word $child {list $word}]] > [list $blocks_file.log] 2>&1; echo \$? > [list $blocks_status]" &

# BEHAVIOURAL RING CURRENTS
# The behavioural deck's open runs give the idac current that the transistor
# DAC drives into the replica bias at the two fit codes. The ring line is only
# a placeholder here, because nothing in these runs reads the ring's phase.
set placeholder [dict create f0 $target_hz i0 50e-6 hz_per_a 1e13]
set runs {}
foreach code [list $fit_low $fit_high] vf [list $vdac_low $vdac_high] {
    lappend runs settle_open_$code [open_options $code $band $prerun_stop $vf $coarse_steps \
                                        [settling_options $placeholder $settle_tmax]]
}
set currents {}
foreach table [simulate $runs] {
    lappend currents [expr {1e-6 * [average_between $table xpll.xcore.xring.current \
                                        [expr {$prerun_stop / 2}] $prerun_stop]}]
}

set fine_table [lindex [collect $fine_jobs] 0]
set fine_hz [ring_frequency $fine_table]
set warp [expr {$fine_hz / [fit_hz $fine_code] - 1}]
set warp_codes [expr {int(round(-$warp * $fine_hz / $hz_per_lsb))}]
set lock_code [expr {int(round($fine_code + ($target_hz - $fine_hz) / $hz_per_lsb))}]
if {$lock_code < 16 || $lock_code > 1007} {
    stop_bench "at $fine_steps steps a cycle band $band needs code $lock_code for $ghz GHz"
}
if {[catch {ring_fit $fit_low $fit_high $low $high {*}$currents $fine_code $fine_hz} ring]} {
    stop_bench $ring
}
spice::figure fine_code $fine_code
spice::figure fine_ghz [format %.6f [expr {$fine_hz / 1e9}]]
spice::figure step_warp_pct [format %.4f [expr {100 * $warp}]]
spice::figure idac_ua_$fit_low [format %.4f [expr {1e6 * [lindex $currents 0]}]]
spice::figure idac_ua_$fit_high [format %.4f [expr {1e6 * [lindex $currents 1]}]]
spice::figure ring_fit_mhz_per_ua [format %.4f [expr {[dict get $ring hz_per_a] * 1e-12}]]
spice::figure ring_fit_i0_ua [format %.4f [expr {[dict get $ring i0] * 1e6}]]
spice::figure lock_code $lock_code
set settling [settling_options $ring $settle_tmax]

# OPEN RUNS FOR THE STARTS
# The settling deck's open run at the lock code gives vdac and the count that
# its ref is aligned to. Its fb is held low and placed by the divider's count,
# whose edges lead the real ones by the kit buffer's delay, so the settling run
# starts a little over 40 ps late and its first error is read from the run. The
# 50-step open run gives the fb edges that the runs started off lock are
# aligned to, at the code that the coarser step needs for the same frequency.
set coarse_code [expr {$lock_code + $warp_codes}]
set coarse_jobs [launch [list coarse_open [open_options $coarse_code $band $prerun_stop \
                                               [fit_vdac $coarse_code] $coarse_steps]]]
set settle_open_table [lindex [simulate [list settle_open [open_options $lock_code $band $prerun_stop \
                                                              [fit_vdac $lock_code] $coarse_steps $settling]]] 0]
set ratio [expr {1 + $hz_per_lsb * (512 - $lock_code) / $target_hz}]

# SETTLING RUN
set settle_vf [level_before_falls $settle_open_table xpll.xcore.vdac [expr {$prerun_stop / 2}]]
set count_fb [count_edges [spice::column $settle_open_table time] \
                  [spice::column $settle_open_table v(xpll.xcore.xring.count)] $loopdeck::fb_count]
set settle_align [alignment $settle_open_table $start_error $ratio $count_fb]
set settle_from [dict get $settle_align aligned]
set settle_table [lindex [simulate [list settle [closed_options $lock_code $band $settle_vf $settle_align \
                                                      [expr {$settle_from + $settle_cycles * $tref}] \
                                                      $coarse_steps $settling]]] 0]

set errors [errors_after $settle_table $settle_from]
set ref_times [lmap pair $errors {lindex $pair 0}]
set codes [codes_at $settle_table [lmap time $ref_times {expr {$time - 1e-9}}]]
set values [lmap pair $errors {lindex $pair 1}]
if {[llength $values] < $window} {
    stop_bench "the settling run gave [llength $values] phase errors, fewer than the window of $window"
}
set settle_locked [measure::locked $errors $codes $window 10e-12 2]
set recent [lrange $values end-[expr {$window - 1}] end]
spice::figure settle_cycles $settle_cycles
spice::figure settle_locked $settle_locked
spice::figure settle_error_ps [format %.2f [expr {[measure::mean $recent] * 1e12}]]
spice::figure settle_code [lindex [lsort -integer [lrange $codes end-[expr {$window - 1}] end]] [expr {$window / 2}]]
spice::figure settle_window_pp_ps [format %.2f [expr {[measure::peak_to_peak $recent] * 1e12}]]
set rows [list "# cycle, phase error (ps) and code of the settling run, $corner corner"]
foreach value $values code $codes {
    lappend rows "[llength $rows] [format %.3f [expr {$value * 1e12}]] $code"
}
spice::write_file [file join [spice::run_dir] settle_codes.txt] [join $rows \n]

# The settling runs' phase errors, one a reference cycle from the step, for
# the model's comparison and for make loop-trace, each with the code that the
# counter holds from its edge to the next. The ring line is the behavioural
# ring's own, so the model follows the same ring.
proc write_trace {file table from what} {
    global settle_vf band n icp ring hz_per_lsb fine_code corner
    set trace_end [expr {[lindex [spice::column $table time] end] - 1e-9}]
    set traced {}
    foreach pair [errors_after $table $from] {
        if {[lindex $pair 0] <= $trace_end} {
            lappend traced $pair
        }
    }
    set held [codes_at $table [lmap pair $traced {expr {[lindex $pair 0] + 1e-9}}]]
    set start_code [lindex $held 0]
    set start_offset [expr {[value_at $table xpll.xcore.vf $from] - [value_at $table xpll.xcore.vdac $from]}]
    set header [list start_error_ps [format %.4f [expr {[lindex $traced 0 1] * 1e12}]] start_code $start_code \
                    band $band n $n icp $icp gear 0 start_vf_v [format %.6f $settle_vf] \
                    start_vf_minus_vdac_v [format %.6f $start_offset] \
                    f_start_hz [format %.1f [expr {[dict get $ring f0] + $hz_per_lsb * ($start_code - $fine_code)}]] \
                    k_hz_per_lsb [format %.1f $hz_per_lsb]]
    spice::write_file $file [modelrun::trace_text "$what at the $corner corner, [modelrun::source_revision]" \
                                 $header [lmap pair $traced code $held {list [lindex $pair 1] $code}]]
    spice::figure [file rootname [file tail $file]]_vf_minus_vdac_mv [format %.3f [expr {1e3 * $start_offset}]]
}
set what "trace of the loop bench, ring group behavioural and fitted"
set trace_file [file join [spice::run_dir] settle_trace.txt]
write_trace $trace_file $settle_table $settle_from "settling $what"

# SETTLED STATE
# The runs in lock start from the settling run's last reference edge: the code
# held into it, vf and C1 just before its pump pulse, and its phase error. The
# DAC is the same transistor DAC in both decks, so vf and C1 carry over as they
# are. The 50-step runs sit warp_codes higher, with vf and C1 moved by as many
# LSB of vdac.
set last_edge [lindex $ref_times end]
set state_code [lindex $codes end]
set state_vf [value_at $settle_table xpll.xcore.vf [expr {$last_edge - 5e-12}]]
set state_zero [value_at $settle_table xpll.xcore.xfilter.zero [expr {$last_edge - 5e-12}]]
set state_error [lindex $values end]
spice::figure state_code $state_code
spice::figure state_vf_minus_vdac_mv [format %.3f [expr {1e3 * ($state_vf - [value_at $settle_table xpll.xcore.vdac [expr {$last_edge - 5e-12}]])}]]
spice::figure state_error_ps [format %.3f [expr {$state_error * 1e12}]]

# RUNS IN LOCK
# Each run is aligned on the fb edges of an open run a few codes away, scaled
# for the small frequency step between the two codes.
set coarse_table [lindex [collect $coarse_jobs] 0]
set shift [expr {$vdac_per_lsb * $warp_codes}]
set runs {}
set starts {}
foreach {label error table code steps base_code base_hz} [list \
        locked $state_error $fine_table $state_code $fine_steps $fine_code $fine_hz \
        plus [expr {$state_error + $sign_error}] $coarse_table [expr {$state_code + $warp_codes}] $coarse_steps \
            $coarse_code [expr {$fine_hz + $hz_per_lsb * ($coarse_code - $fine_code - $warp_codes)}] \
        minus [expr {$state_error - $sign_error}] $coarse_table [expr {$state_code + $warp_codes}] $coarse_steps \
            $coarse_code [expr {$fine_hz + $hz_per_lsb * ($coarse_code - $fine_code - $warp_codes)}]] {
    set scale [expr {$base_hz / ($base_hz + $hz_per_lsb * ($code - $base_code))}]
    set edges [scaled_edges [edges_of $table xpll.fb] [lindex [edges_of $table ref] 0] $scale]
    set align [alignment $table $error [expr {1 + $hz_per_lsb * (512 - $code) / $target_hz}] $edges]
    dict set starts $label [dict create from [dict get $align aligned] code $code]
    set vf $state_vf
    set zero $state_zero
    if {$label ne "locked"} {
        set vf [expr {$vf + $shift}]
        set zero [expr {$zero + $shift}]
    }
    set options [closed_options $code $band $vf $align \
                     [expr {[dict get $align aligned] + $transistor_cycles * $tref}] $steps]
    dict set options zero $zero
    lappend runs $label $options
}
# SMALL STEP
# A 5 ps step, inside the tracker's linear range, for the model's linear loop.
# The settling deck's fb edges come late of the count by the settling run's
# own first error less its request, so the request is corrected by as much.
set late [expr {[lindex $values 0] - $start_error}]
set small_align [alignment $settle_open_table [expr {$small_error - $late}] $ratio $count_fb]
set small_from [dict get $small_align aligned]
lappend runs small_step [closed_options $lock_code $band $settle_vf $small_align \
                             [expr {$small_from + $small_cycles * $tref}] $coarse_steps $settling]
lassign [simulate $runs] locked_table plus_table minus_table small_table
set small_trace [file join [spice::run_dir] small_step_trace.txt]
write_trace $small_trace $small_table $small_from "5 ps step $what"

# LOCKED WINDOW
# The run started at the settled state gives the jitter, phase error, duty and
# count, over a window that must pass the lock measurement.
set results {}
foreach label {locked plus minus} table [list $locked_table $plus_table $minus_table] {
    set errors [errors_after $table [dict get $starts $label from]]
    set ref_times [lmap pair $errors {lindex $pair 0}]
    dict set results $label [dict create errors $errors values [lmap pair $errors {lindex $pair 1}] \
                                 codes [codes_at $table [lmap time $ref_times {expr {$time - 1e-9}}]]]
}
set from [dict get $starts locked from]
set errors [dict get $results locked errors]
set locked_codes [dict get $results locked codes]
set ref_times [lmap pair $errors {lindex $pair 0}]
set outputs [from_time [edges_of $locked_table clk_out] $from]
set falling [from_time [edges_of $locked_table clk_out fall] $from]
set count [count_check [edges_of $locked_table xpll.xcore.clk] $ref_times $n]
set window_locked [measure::locked $errors $locked_codes [llength $errors] 10e-12 2]
spice::figure window_cycles [llength $errors]
spice::figure window_locked $window_locked
spice::figure window_code_min [tcl::mathfunc::min {*}$locked_codes]
spice::figure window_code_max [tcl::mathfunc::max {*}$locked_codes]
spice::figure static_phase_error_ps [format %.3f [expr {[measure::static_phase_error $errors] * 1e12}]]
spice::figure duty_pct [format %.3f [measure::duty $outputs $falling]]
spice::figure ring_edges_per_ref [format %.4f [dict get $count per_ref]]
spice::figure count_right [dict get $count right]
set jitter_note ""
if {$window_locked} {
    spice::figure dj_pp_ps [format %.3f [expr {[measure::dj_pp $outputs [expr {$tref / $n}]] * 1e12}]]
} else {
    set jitter_note "the window of the run in lock does not pass the lock measurement, so it gives no jitter"
}

# CORRECTION SIGN
# fb late must raise the code from its start and pull the error down, and fb
# early the reverse.
set corrections {}
foreach label {plus minus} {
    set codes [dict get $results $label codes]
    set correction [start_correction $codes [dict get $results $label values] [dict get $starts $label code]]
    dict set corrections $label $correction
    spice::figure code_move_$label [expr {[lindex $codes end] - [dict get $starts $label code]}]
    spice::figure code_shift_$label [format %.2f [dict get $correction move]]
    spice::figure error_trend_${label}_ps [format %.3f [expr {[dict get $correction trend] * 1e12}]]
}
set sign [sign_right [dict get $corrections plus] [dict get $corrections minus]]
spice::figure sign_right $sign
spice::figure locked [expr {$settle_locked && $window_locked && [dict get $count right] && $sign}]

# MODEL AGAINST TRANSISTORS
# The model runs from the block measurements, with the loop's own gain fit at
# its band, and follows the settling run from its start.
set fit [dict create]
foreach code $ringdeck::codes {
    dict set fit $code [fit_hz $code]
}
set comparison [catch {
    set step [modelrun::loop_comparison $blocks_file $blocks_status $fit $band $ghz $icp \
                  $trace_file [file join [spice::run_dir] model_parameters.json] \
                  [file join [spice::run_dir] model_comparison.txt] \
                  "loop bench (benches/loop.tcl) at the $corner corner, block measurements without noise runs,\
                   [modelrun::source_revision]" loopdeck::statistics]
    foreach name {step_error_pct step_error_cycle step_code_error_lsb step_code_error_cycle} {
        spice::figure $name [dict get $step $name]
    }
    dict for {name value} [modelrun::small_step [file join [spice::run_dir] model_parameters.json] "" $small_trace] {
        spice::figure small_$name $value
    }
} message]

# RUN COST
set total 0.0
foreach {name points cpu} $loopdeck::statistics {
    spice::figure steps_$name $points
    spice::figure cpu_s_$name [format %.1f $cpu]
    set total [expr {$total + $cpu}]
}
spice::figure cpu_s [format %.1f $total]
if {$comparison} {
    stop_bench $message
}
if {$jitter_note ne ""} {
    stop_bench $jitter_note
}
