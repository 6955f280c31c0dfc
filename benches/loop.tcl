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
# The settling run has the oscillator and the dividers behavioural, and the
# runs started in lock are the whole deck on transistors.
set window 32
set start_error 40e-12
set sign_error 10e-12
set transistor_cycles 10
set fine_steps 200
set settle_cycles [settling_length [dict get $target model_settle_cycles] $window]
# With no waveform at the ring's rate in the settling deck, the step cap need
# only follow the reference events: 20 ps is 1/100 of the half cycle over which
# the pump and the filter move vf, and the comparator's 2 ps and 10 ps windows
# and the truncation error still set the step at every edge.
set settle_tmax 20e-12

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

# FINE-STEP FREQUENCY
# The trapezoidal rule makes the ring about 0.2 % slower at 50 steps a cycle
# than at 200, about 9 LSB at typical, so the frequency at the preset code is
# taken at 200 steps. The code of the target follows from it and the fitted
# gain, and both the behavioural ring and the runs in lock start there.
set preset_vf [expr {$vdac_low + ($vdac_high - $vdac_low) * ($preset - $fit_low) / double($fit_high - $fit_low)}]
set vdac_per_lsb [expr {($vdac_high - $vdac_low) / double($fit_high - $fit_low)}]
set fine_jobs [launch [list fine_preset [open_options $preset $band $prerun_stop $preset_vf $fine_steps]]]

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

# BEHAVIOURAL RING CURRENTS
# The behavioural deck's open runs give the idac current that the transistor
# DAC drives into the replica bias at the two fit codes. The ring line is only
# a placeholder here, because nothing in these runs reads the ring's phase.
set placeholder [dict create f0 [expr {$ghz * 1e9}] i0 50e-6 hz_per_a 1e13]
if {[catch {operating_point $band [settling_options $placeholder $settle_tmax]} message]} {
    puts stderr "loop: no operating point for the settling deck at the $corner corner: $message"
    exit 1
}
set currents {}
set runs {}
foreach code [list $fit_low $fit_high] vf [list $vdac_low $vdac_high] {
    lappend runs settle_open_$code [open_options $code $band $prerun_stop $vf 50 \
                                        [settling_options $placeholder $settle_tmax]]
}
foreach table [simulate $runs] {
    lappend currents [expr {1e-6 * [average_between $table xpll.xcore.xring.current \
                                        [expr {$prerun_stop / 2}] $prerun_stop]}]
}

set table [lindex [collect $fine_jobs] 0]
set fine_hz [ring_frequency $table]
set fine_vdac [average_between $table xpll.xcore.vdac [expr {$prerun_stop / 2}] $prerun_stop]
set locked_code [expr {int(round($preset + ($ghz * 1e9 - $fine_hz) / $hz_per_lsb))}]
if {$locked_code < 16 || $locked_code > 1007} {
    puts stderr "loop: at $fine_steps steps a cycle band $band needs code $locked_code for $ghz GHz"
    exit 1
}
if {[catch {ring_fit $fit_low $fit_high $low $high {*}$currents $preset $fine_hz} ring]} {
    puts stderr "loop: $ring"
    exit 1
}
spice::figure fine_preset_ghz [format %.6f [expr {$fine_hz / 1e9}]]
spice::figure idac_ua_$fit_low [format %.4f [expr {1e6 * [lindex $currents 0]}]]
spice::figure idac_ua_$fit_high [format %.4f [expr {1e6 * [lindex $currents 1]}]]
spice::figure ring_fit_mhz_per_ua [format %.4f [expr {[dict get $ring hz_per_a] * 1e-12}]]
spice::figure ring_fit_i0_ua [format %.4f [expr {[dict get $ring i0] * 1e6}]]
spice::figure locked_start_code $locked_code
set locked_vf [expr {$fine_vdac + $vdac_per_lsb * ($locked_code - $preset)}]
set settling [settling_options $ring $settle_tmax]

# OPEN RUNS AT THE START CODE
# Each deck gets its own open run at the code of the target, for vdac and for
# the fb edges that the ref is aligned to. The settling deck's open run has fb
# held low, and its edges come from the divider's count. They lead the real
# edges by the kit buffer's delay, so that run starts a little over 40 ps late
# and its first error is read from the run.
lassign [simulate [list open_locked [open_options $locked_code $band $prerun_stop $locked_vf $fine_steps] \
                       settle_open [open_options $locked_code $band $prerun_stop $locked_vf 50 $settling]]] \
    open_table settle_open_table
set ratio [expr {1 + $hz_per_lsb * (512 - $locked_code) / ($ghz * 1e9)}]

# SETTLING RUN AND RUNS IN LOCK
set settle_vf [average_between $settle_open_table xpll.xcore.vdac [expr {$prerun_stop / 2}] $prerun_stop]
set count_fb [count_edges [spice::column $settle_open_table time] \
                  [spice::column $settle_open_table v(xpll.xcore.xring.count)] $loopdeck::fb_count]
set settle_align [alignment $settle_open_table $start_error $ratio $count_fb]
set settle_from [dict get $settle_align aligned]
set runs [list settle [closed_options $locked_code $band $settle_vf $settle_align \
                           [expr {$settle_from + $settle_cycles * $tref}] 50 $settling]]
set locked_vf [average_between $open_table xpll.xcore.vdac [expr {$prerun_stop / 2}] $prerun_stop]
set starts {}
foreach {label error} [list locked 0.0 plus $sign_error minus [expr {-$sign_error}]] {
    set align [alignment $open_table $error $ratio]
    dict set starts $label [dict get $align aligned]
    lappend runs $label [closed_options $locked_code $band $locked_vf $align \
                             [expr {[dict get $align aligned] + $transistor_cycles * $tref}] $fine_steps]
}
lassign [collect [launch $runs]] settle_table locked_table plus_table minus_table

# SETTLING RUN FIGURES
set errors [errors_after $settle_table $settle_from]
set ref_times [lmap pair $errors {lindex $pair 0}]
set codes [codes_at $settle_table [lmap time $ref_times {expr {$time - 1e-9}}]]
set values [lmap pair $errors {lindex $pair 1}]
if {[llength $values] < $window} {
    puts stderr "loop: the settling run gave [llength $values] phase errors, fewer than the window of $window"
    exit 1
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

# The settling run's phase errors, one a reference cycle from the step, for
# the model's comparison and for make loop-trace. The ring line is the
# behavioural ring's own, so the model follows the same ring.
set trace_file [file join [spice::run_dir] settle_trace.txt]
set header [list start_error_ps [format %.4f [expr {[lindex $values 0] * 1e12}]] start_code $locked_code \
                band $band n $n icp $icp gear 0 start_vf_v [format %.6f $settle_vf] \
                f_start_hz [format %.1f [expr {$fine_hz + $hz_per_lsb * ($locked_code - $preset)}]] \
                k_hz_per_lsb [format %.1f $hz_per_lsb]]
set what "settling trace of the loop bench, ring group behavioural and fitted"
spice::write_file $trace_file [modelrun::trace_text "$what at the $corner corner, [modelrun::source_revision]" \
                                   $header $values]

# RUNS IN LOCK
# The run started at 0 ps gives the jitter, phase error, duty and count, and
# the runs started 10 ps late and early give the correction's sign against it.
set results {}
foreach label {locked plus minus} table [list $locked_table $plus_table $minus_table] {
    set errors [errors_after $table [dict get $starts $label]]
    set ref_times [lmap pair $errors {lindex $pair 0}]
    dict set results $label [dict create table $table errors $errors ref_times $ref_times \
                                 values [lmap pair $errors {lindex $pair 1}] \
                                 codes [codes_at $table [lmap time $ref_times {expr {$time - 1e-9}}]]]
}
set from [dict get $starts locked]
set errors [dict get $results locked errors]
set ref_times [dict get $results locked ref_times]
set locked_codes [dict get $results locked codes]
set outputs [from_time [edges_of $locked_table clk_out] $from]
set falling [from_time [edges_of $locked_table clk_out fall] $from]
set count [count_check [edges_of $locked_table xpll.xcore.clk] $ref_times $n]
spice::figure dj_pp_ps [format %.3f [expr {[measure::dj_pp $outputs [expr {$tref / $n}]] * 1e12}]]
spice::figure static_phase_error_ps [format %.3f [expr {[measure::static_phase_error $errors] * 1e12}]]
spice::figure duty_pct [format %.3f [measure::duty $outputs $falling]]
spice::figure ring_edges_per_ref [format %.4f [dict get $count per_ref]]
spice::figure count_right [dict get $count right]
spice::figure locked_code_min [tcl::mathfunc::min {*}$locked_codes]
spice::figure locked_code_max [tcl::mathfunc::max {*}$locked_codes]
set corrections {}
foreach label {plus minus} {
    set codes [dict get $results $label codes]
    set correction [correction $codes [dict get $results $label values] \
                        $locked_codes [dict get $results locked values]]
    dict set corrections $label $correction
    spice::figure code_move_$label [expr {[lindex $codes end] - [lindex $codes 0]}]
    spice::figure code_shift_$label [format %.2f [dict get $correction move]]
    spice::figure error_trend_${label}_ps [format %.3f [expr {[dict get $correction trend] * 1e12}]]
}
set sign [sign_right [dict get $corrections plus] [dict get $corrections minus]]
spice::figure sign_right $sign
spice::figure locked [expr {$settle_locked && [dict get $count right] && $sign}]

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
