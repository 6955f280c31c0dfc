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
namespace upvar loopdeck tref tref reset_release reset_release prerun_stop prerun_stop

# RUN TIMING
set settle_cycles 60
set locked_cycles 25
set sign_cycles 4
set window 32
set start_error 40e-12
set sign_error 10e-12

# Blocks that GIGA_MODELS names run as behavioural stand-ins, for bring-up.
set swaps {}
if {[info exists env(GIGA_MODELS)]} {
    set swaps [regexp -all -inline {\S+} $env(GIGA_MODELS)]
}

if {[catch {loopdeck::setup $target $swaps} message]} {
    puts stderr "loop: $message"
    exit 1
}

# GAIN FIT
# Two codes at the planned band give the gain and the code of the target; a
# target beyond the band's middle three quarters moves the fit one band over.
set band [dict get $target band]
if {[catch {operating_point $band} message]} {
    puts stderr "loop: no operating point at the $corner corner: $message"
    exit 1
}
set fit_low 384
set fit_high 640
set fit_vf 0.3                    ;# near vdac at mid code: the plan's range is 0.2 to 0.43 V
for {set attempt 0} {$attempt < 3} {incr attempt} {
    set tables [simulate [list fit_b${band}_$fit_low [open_options $fit_low $band $prerun_stop $fit_vf] \
                              fit_b${band}_$fit_high [open_options $fit_high $band $prerun_stop $fit_vf]]]
    set low [ring_frequency [lindex $tables 0]]
    set high [ring_frequency [lindex $tables 1]]
    set vdac_low [average_between [lindex $tables 0] xpll.xcore.vdac [expr {$prerun_stop / 2}] $prerun_stop]
    set vdac_high [average_between [lindex $tables 1] xpll.xcore.vdac [expr {$prerun_stop / 2}] $prerun_stop]
    set hz_per_lsb [expr {($high - $low) / ($fit_high - $fit_low)}]
    if {$hz_per_lsb <= 0} {
        puts stderr "loop: the ring does not speed up with the code ($hz_per_lsb Hz per LSB)"
        exit 1
    }
    set preset [expr {int(round($fit_low + ($ghz * 1e9 - $low) / $hz_per_lsb))}]
    if {$preset < 128 && $band > 0} {
        incr band -1
    } elseif {$preset > 895 && $band < 7} {
        incr band
    } else {
        break
    }
}
if {$preset < 16 || $preset > 1007} {
    puts stderr "loop: band $band needs code $preset for $ghz GHz"
    exit 1
}
# The pump runs at the register block's reset setting for the fitted band.
set icp [pump_setting [dict get $target nsel] $band]
set loopdeck::icp $icp
spice::figure band $band
spice::figure icp $icp
spice::figure fit_mhz_per_lsb [format %.4f [expr {$hz_per_lsb / 1e6}]]
spice::figure preset_code $preset

# SETTLING RUN, CORRECTION SIGN AND LOCKED RUN
# Two chains of runs go side by side. The settling chain opens the loop at the
# preset code at 50 steps a ring cycle, then closes it 40 ps off and runs it
# until settled; the runs started at +10 ps and -10 ps only need a state near
# lock, so they start from the preset and run beside it. The locked chain works
# at 200 steps a cycle throughout, because the trapezoidal rule's frequency
# warping makes the ring about 0.2 % slower at 50 steps than at 200, which is
# about 9 LSB at typical: an open run at the preset code gives the ring's
# frequency at the fine step, the code of the target follows from it and the
# fitted gain, and a second open run at that code gives vdac and the fb edges
# that the ref is aligned to. The locked run starts there with no phase error.
set preset_vf [expr {$vdac_low + ($vdac_high - $vdac_low) * ($preset - $fit_low) / double($fit_high - $fit_low)}]
set vdac_per_lsb [expr {($vdac_high - $vdac_low) / double($fit_high - $fit_low)}]
set fine_steps 200
lassign [launch [list open_preset [open_options $preset $band $prerun_stop $preset_vf] \
                     fine_preset [open_options $preset $band $prerun_stop $preset_vf $fine_steps]]] \
    open_job fine_job

# BLOCK MEASUREMENTS FOR THE MODEL
# The model bench's cheap measurements run in their own process beside the
# transistor runs, at most two ngspice runs at a time and one fewer than the
# bench's job limit, and never ahead of them.
set blocks_file [file join [spice::run_dir] blocks.txt]
set blocks_status [file join [spice::run_dir] blocks.status]
file delete $blocks_file $blocks_status
set child [list env GIGA_JOBS=[expr {max(1, min([spice::job_limit] - 1, 2))}] tclsh [file join $here model.tcl] \
               --for-loop $blocks_file $band $preset_vf [pid]]
exec bash -c "[join [lmap word $child {list $word}]] > [list $blocks_file.log] 2>&1; echo \$? > [list $blocks_status]" &

set table [lindex [collect [list $open_job]] 0]
set coarse_hz [ring_frequency $table]
set vf [average_between $table xpll.xcore.vdac [expr {$prerun_stop / 2}] $prerun_stop]
set ratio [expr {1 + $hz_per_lsb * (512 - $preset) / ($ghz * 1e9)}]
set align [alignment $table $start_error $ratio]
set runs [list settle [closed_options $preset $band $vf $align \
                           [expr {[dict get $align aligned] + $settle_cycles * $tref}] 50]]
set sign_starts {}
foreach {label error} [list plus $sign_error minus [expr {-$sign_error}]] {
    set sign_align [alignment $table $error $ratio]
    dict set sign_starts $label [dict get $sign_align aligned]
    lappend runs sign_$label [closed_options $preset $band $vf $sign_align \
                                  [expr {[dict get $sign_align aligned] + $sign_cycles * $tref}] 50]
}
set settle_jobs [launch $runs]

set table [lindex [collect [list $fine_job]] 0]
set fine_hz [ring_frequency $table]
set fine_vdac [average_between $table xpll.xcore.vdac [expr {$prerun_stop / 2}] $prerun_stop]
set locked_code [expr {int(round($preset + ($ghz * 1e9 - $fine_hz) / $hz_per_lsb))}]
if {$locked_code < 16 || $locked_code > 1007} {
    puts stderr "loop: at $fine_steps steps a cycle band $band needs code $locked_code for $ghz GHz"
    exit 1
}
spice::figure step_warp_pct [format %.4f [expr {100 * ($coarse_hz - $fine_hz) / $fine_hz}]]
spice::figure locked_start_code $locked_code
set locked_vf [expr {$fine_vdac + $vdac_per_lsb * ($locked_code - $preset)}]
set table [lindex [simulate [list open_locked [open_options $locked_code $band $prerun_stop $locked_vf \
                                                 $fine_steps]]] 0]
set locked_vf [average_between $table xpll.xcore.vdac [expr {$prerun_stop / 2}] $prerun_stop]
set ratio [expr {1 + $hz_per_lsb * (512 - $locked_code) / ($ghz * 1e9)}]
set locked_align [alignment $table 0.0 $ratio]
set stop [expr {[dict get $locked_align aligned] + $locked_cycles * $tref}]
set locked_jobs [launch [list locked [closed_options $locked_code $band $locked_vf $locked_align $stop \
                                          $fine_steps]]]

lassign [collect $settle_jobs] table plus_table minus_table
set errors [errors_after $table [dict get $align aligned]]
set ref_times [lmap pair $errors {lindex $pair 0}]
set codes [codes_at $table [lmap time $ref_times {expr {$time - 1e-9}}]]
set values [lmap pair $errors {lindex $pair 1}]
set locked [measure::locked $errors $codes $window 10e-12 2]
set recent [lrange $values end-[expr {$window - 1}] end]
set settled_error [measure::mean $recent]
set settled_code [lindex [lsort -integer [lrange $codes end-[expr {$window - 1}] end]] [expr {$window / 2}]]
spice::figure locked $locked
spice::figure settle_error_ps [format %.2f [expr {$settled_error * 1e12}]]
spice::figure settle_code $settled_code
spice::figure settle_window_pp_ps [format %.2f [expr {[measure::peak_to_peak $recent] * 1e12}]]

# The settling run's phase errors, one a reference cycle from the step, for
# the model's comparison and for make loop-trace.
set trace_file [file join [spice::run_dir] settle_trace.txt]
set header [list start_error_ps [format %.4f [expr {[lindex $values 0] * 1e12}]] start_code $preset band $band n $n \
                icp $icp gear 0 start_vf_v [format %.6f $vf]]
if {[llength $swaps] > 0} {
    set what "settling trace of the loop bench with behavioural [join $swaps {, }]"
} else {
    set what "transistor settling trace of the loop bench"
}
spice::write_file $trace_file [modelrun::trace_text "$what at the $corner corner, [modelrun::source_revision]" \
                                   $header $values]

foreach label {plus minus} sign_table [list $plus_table $minus_table] {
    set times [lmap pair [errors_after $sign_table [dict get $sign_starts $label]] {lindex $pair 0}]
    set sign_codes [codes_at $sign_table [lmap time $times {expr {$time - 1e-9}}]]
    spice::figure code_move_$label [expr {[lindex $sign_codes end] - $preset}]
}

# LOCKED RUN FIGURES
set table [lindex [collect $locked_jobs] 0]
set from [dict get $locked_align aligned]
set errors [errors_after $table $from]
set outputs [from_time [edges_of $table clk_out] $from]
set falling [from_time [edges_of $table clk_out fall] $from]
set ref_times [lmap pair $errors {lindex $pair 0}]
set locked_codes [codes_at $table [lmap time $ref_times {expr {$time - 1e-9}}]]
set ring_edges [from_time [edges_of $table xpll.xcore.clk] [lindex $ref_times 0]]
set ring_edges [lmap edge $ring_edges {expr {$edge < [lindex $ref_times end] ? $edge : [break]}}]
spice::figure dj_pp_ps [format %.3f [expr {[measure::dj_pp $outputs [expr {$tref / $n}]] * 1e12}]]
spice::figure static_phase_error_ps [format %.3f [expr {[measure::static_phase_error $errors] * 1e12}]]
spice::figure duty_pct [format %.3f [measure::duty $outputs $falling]]
spice::figure ring_edges_per_ref [format %.4f [expr {double([llength $ring_edges]) / ([llength $ref_times] - 1)}]]
spice::figure locked_code_min [tcl::mathfunc::min {*}$locked_codes]
spice::figure locked_code_max [tcl::mathfunc::max {*}$locked_codes]

# MODEL AGAINST TRANSISTORS
# The model runs from the block measurements, with the loop's own gain fit at
# its band, and follows the settling run from its start.
set fit [dict create]
foreach code $ringdeck::codes {
    dict set fit $code [expr {$low + $hz_per_lsb * ($code - $fit_low)}]
}
set comparison [catch {
    set step_error [modelrun::loop_comparison $blocks_file $blocks_status $fit $band $ghz $icp \
                        $trace_file [file join [spice::run_dir] model_parameters.json] \
                        "loop bench (benches/loop.tcl) at the $corner corner, block measurements without noise runs,\
                         [modelrun::source_revision]" loopdeck::statistics]
    spice::figure step_error_pct $step_error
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
    puts stderr "loop: $message"
    exit 1
}
