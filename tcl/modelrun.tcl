package require Tcl 8.6
package require json::write

namespace eval modelrun {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cpu 0.0                  ;# CPU seconds of the model's own runs

    # settling trace header, and its names that take whole numbers
    variable trace_names {start_error_ps start_code band n icp gear start_vf_v start_vf_minus_vdac_v f_start_hz
                          k_hz_per_lsb}
    variable trace_whole {start_code band n icp gear}
}

proc modelrun::netlist_parameters {} {
    set parameters [dict create wire_cap [expr {[spice::wire_scale] * 0.15e-15}]]
    foreach {name variable} {res_scale SIGNOFF_RES_SCALE cap_scale SIGNOFF_CAP_SCALE} {
        dict set parameters $name [spice::env_value $variable]
    }
    return $parameters
}

proc modelrun::source_revision {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} revision]} {
        return "source revision unknown"
    }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        return "commit $revision with local changes"
    }
    return "commit $revision"
}

# vf where the loop locks: vdac at the code of the target in the band.
proc modelrun::lock_vf {gain_job ghz} {
    set code [blocks::code_for [blocks::value $gain_job] [expr {$ghz * 1e9}]]
    return [blocks::vdac_at [blocks::value dac] $code]
}

proc modelrun::dac_lsb {} {
    set dac [blocks::value dac]
    return [comparator::lsb [dict get $dac vdac 0] [dict get $dac vdac 1023]]
}

# The tracking comparator's entry from a nominal search alone, for a run that
# is compared with a noiseless transient: its offset, no noise, and the
# switched capacitance and gain from the noise decks.
proc modelrun::nominal_comparator {search capacitance} {
    return [dict merge $capacitance [dict create offsets [list [expr {-[dict get $search offset]}]] noise 0.0]]
}

# PARAMETERS
# bands: for each band 0 to 7 in order, its frequencies at codes 0, 512 and
# 1023, or {} where the run measured no such band. isf and ring_noise may be
# {}: the noise entries are then zero, which suits a comparison with a
# noiseless transient and nothing else.
proc modelrun::parameters {bands band ghz icp isf ring_noise} {
    set tref $blocks::tref
    set vf [lock_vf ring_b$band $ghz]
    set dac [blocks::value dac]
    set pump [blocks::pump_at [blocks::value pump] $vf]
    set comparator [blocks::value comparator1]
    set duty [blocks::value duty]
    set netlist [spice::read_file [spice::env_value SIGNOFF_NETLIST]]
    set filter [modelfit::filter_values $netlist loop_filter [netlist_parameters]]
    set tau [modelfit::node_tau $netlist duty_detector detp [netlist_parameters]]

    set result [dict create corner [spice::corner] vdd_v [spice::vdd] tref_s $tref]
    set entries {}
    set index 0
    foreach frequencies $bands {
        if {[llength $frequencies] > 0} {
            lappend entries [dict create band $index f_code0_hz [dict get $frequencies 0] \
                                 f_code512_hz [dict get $frequencies 512] f_code1023_hz [dict get $frequencies 1023]]
        }
        incr index
    }
    dict set result ring bands $entries
    set points {}
    foreach name {vdac idac} unit {v a} {
        foreach code {0 512 1023} {
            lappend points ${name}_code${code}_$unit [dict get $dac $name $code]
        }
    }
    dict set result dac [dict create {*}$points settle_s [dict get [blocks::value code_path] settle]]
    dict set result pump [dict create icp_a [lmap setting {0 1 2 3} {dict get $pump $setting mean}] \
                              up_dn_mismatch [dict get $pump $icp mismatch] vf_leak_a [dict get $pump leak] \
                              vf_v $vf mismatch_setting $icp]
    dict set result filter [dict create r_ohm [dict get $filter r] c1_f [dict get $filter c1] c2_f [dict get $filter c2]]
    dict set result pfd [dict create reset_s [dict get [blocks::value pfd] reset]]
    dict set result comparator [dict create offset_v [dict get $comparator offsets] \
                                    noise_v_rms [dict get $comparator noise] \
                                    decision_s [expr {$tref / 2}] sample_f [dict get $comparator sample_f] \
                                    gain [dict get $comparator gain]]
    if {[dict exists $comparator noise_common]} {
        dict set result comparator noise_common_v [dict get $comparator noise_common]
    }
    dict set result hold [dict create r_ohm [blocks::value hold]]
    dict set result delays [dict create ref_to_dac_s [dict get [blocks::value code_path] ref_to_dac] \
                                dac_to_ring_s [dict get [blocks::value step] delay] \
                                divider_s [dict get [blocks::value divider] latency]]
    dict set result duty [dict create duty_pct_by_trim [dict get $duty duties] detector_tau_s $tau \
                              detector_v_per_pct [expr {2 * [dict get $duty swing] / 100.0}] \
                              comparator2_offset_v [dict get $comparator offsets]]

    # NOISE
    if {$isf eq {}} {
        set ring_phase [list [dict create f_hz [expr {$ghz * 1e9}] white_rad2_hz 0.0 flicker_rad2_hz2 0.0]]
        set frequency [dict create white_hz2_per_hz 0.0 flicker_hz2 0.0]
        set current [dict create white_a2_per_hz 0.0 flicker_a2 0.0]
    } else {
        set phase [modelfit::ring_phase_noise [dict get $isf items] $ring_noise 8]
        set ring_phase [list [dict create f_hz [dict get $isf frequency] white_rad2_hz [dict get $phase white] \
                                  flicker_rad2_hz2 [dict get $phase flicker]]]
        set gain [lindex $bands $band]
        set slope [expr {([dict get $gain 1023] - [dict get $gain 0]) \
                             / ([dict get $dac tail 1023] - [dict get $dac tail 0])}]
        lassign [dict get $dac tail_noise] frequencies densities
        set densities [lmap density $densities {expr {$slope * $slope * $density}}]
        lassign [modelfit::noise_fit $frequencies $densities $modelfit::jitter_band] white flicker
        set frequency [dict create white_hz2_per_hz $white flicker_hz2 $flicker]
        lassign [dict get [blocks::value pump] noise up] up_white up_flicker
        lassign [dict get [blocks::value pump] noise dn] dn_white dn_flicker
        set current [dict create white_a2_per_hz [expr {0.5 * ($up_white + $dn_white)}] \
                         flicker_a2 [expr {0.5 * ($up_flicker + $dn_flicker)}]]
    }
    dict set result noise [dict create ring_phase $ring_phase dac_frequency $frequency pump_current $current \
                               reference_jitter_s 0.0]
    return $result
}

# PARAMETER FILE
proc modelrun::number {value} {
    modelfit::check_numbers [list $value] "a parameter"
    return [format %.8g $value]
}

proc modelrun::object {pairs} {
    set items {}
    foreach {key value} $pairs {
        lappend items $key $value
    }
    return [json::write object {*}$items]
}

proc modelrun::numbers_object {values} {
    return [object [concat {*}[lmap {key value} $values {
        list $key [expr {[llength $value] > 1 ? [json::write array {*}[lmap item $value {number $item}]] : [number $value]}]
    }]]]
}

proc modelrun::json_text {parameters generated_by} {
    json::write indented 1
    set ring [json::write array {*}[lmap entry [dict get $parameters ring bands] {
        object [list band [dict get $entry band] f_code0_hz [number [dict get $entry f_code0_hz]] \
                    f_code512_hz [number [dict get $entry f_code512_hz]] \
                    f_code1023_hz [number [dict get $entry f_code1023_hz]]]
    }]]
    set comparator [dict get $parameters comparator]
    set noise [dict get $parameters noise]
    set phases [json::write array {*}[lmap entry [dict get $noise ring_phase] {numbers_object $entry}]]
    set pairs [list generated_by [json::write string $generated_by] \
                   corner [json::write string [dict get $parameters corner]] \
                   vdd_v [number [dict get $parameters vdd_v]] tref_s [number [dict get $parameters tref_s]] \
                   ring [object [list bands $ring]]]
    foreach section {dac pump filter pfd} {
        lappend pairs $section [numbers_object [dict get $parameters $section]]
    }
    set offsets [json::write array {*}[lmap value [dict get $comparator offset_v] {number $value}]]
    lappend pairs comparator [object [list offset_v $offsets \
                                          noise_v_rms [number [dict get $comparator noise_v_rms]] \
                                          decision_s [number [dict get $comparator decision_s]] \
                                          sample_f [number [dict get $comparator sample_f]] \
                                          gain [number [dict get $comparator gain]]]]
    foreach section {hold delays duty} {
        lappend pairs $section [numbers_object [dict get $parameters $section]]
    }
    lappend pairs noise [object [list ring_phase $phases \
                                     dac_frequency [numbers_object [dict get $noise dac_frequency]] \
                                     pump_current [numbers_object [dict get $noise pump_current]] \
                                     reference_jitter_s [number [dict get $noise reference_jitter_s]]]]
    return [object $pairs]
}

proc modelrun::write_parameters {file parameters generated_by} {
    spice::write_file $file "[json_text $parameters $generated_by]\n"
}

# FIGURES OF THE BLOCK MEASUREMENTS
proc modelrun::print_figures {parameters} {
    foreach entry [dict get $parameters ring bands] {
        set band [dict get $entry band]
        spice::figure k_mhz_per_lsb_b$band \
            [format %.4f [expr {([dict get $entry f_code1023_hz] - [dict get $entry f_code0_hz]) / 1023e6}]]
    }
    set dac [dict get $parameters dac]
    foreach code {0 512 1023} {
        spice::figure vdac_mv_$code [format %.2f [expr {1e3 * [dict get $dac vdac_code${code}_v]}]]
    }
    foreach code {0 512 1023} {
        spice::figure idac_ua_$code [format %.3f [expr {1e6 * [dict get $dac idac_code${code}_a]}]]
    }
    foreach name {vdac idac} unit {v a} {
        lassign [lmap code {0 512 1023} {dict get $dac ${name}_code${code}_$unit}] low middle high
        spice::figure ${name}_bow_lsb [format %.2f [expr {($middle - $low) * 1023.0 / ($high - $low) - 512}]]
    }
    spice::figure dac_settle_ps [format %.1f [expr {1e12 * [dict get $dac settle_s]}]]
    set pump [dict get $parameters pump]
    spice::figure lock_vf_mv [format %.2f [expr {1e3 * [dict get $pump vf_v]}]]
    foreach setting {0 1 2 3} value [dict get $pump icp_a] {
        spice::figure icp_ua_$setting [format %.3f [expr {1e6 * $value}]]
    }
    spice::figure pump_mismatch_pct [format %.3f [expr {100 * [dict get $pump up_dn_mismatch]}]]
    spice::figure vf_leak_na [format %.4f [expr {1e9 * [dict get $pump vf_leak_a]}]]
    set filter [dict get $parameters filter]
    spice::figure filter_r_kohm [format %.4f [expr {1e-3 * [dict get $filter r_ohm]}]]
    spice::figure filter_c1_pf [format %.4f [expr {1e12 * [dict get $filter c1_f]}]]
    spice::figure filter_c2_pf [format %.5f [expr {1e12 * [dict get $filter c2_f]}]]
    spice::figure pfd_reset_ps [format %.2f [expr {1e12 * [dict get $parameters pfd reset_s]}]]
    set comparator [dict get $parameters comparator]
    spice::figure comparator_offset_mv [format %.4f [expr {1e3 * [measure::worst_abs [dict get $comparator offset_v]]}]]
    spice::figure comparator_gain [format %.3f [dict get $comparator gain]]
    spice::figure comparator_noise_uv [format %.1f [expr {1e6 * [dict get $comparator noise_v_rms]}]]
    spice::figure sample_ff [format %.3f [expr {1e15 * [dict get $comparator sample_f]}]]
    if {[dict exists $parameters comparator noise_common_v]} {
        spice::figure comparator_noise_common_mv [format %.2f [expr {1e3 * [dict get $parameters comparator noise_common_v]}]]
    }
    spice::figure hold_kohm [format %.3f [expr {1e-3 * [dict get $parameters hold r_ohm]}]]
    set delays [dict get $parameters delays]
    spice::figure ref_to_dac_ps [format %.1f [expr {1e12 * [dict get $delays ref_to_dac_s]}]]
    spice::figure dac_to_ring_ps [format %.1f [expr {1e12 * [dict get $delays dac_to_ring_s]}]]
    spice::figure divider_ps [format %.1f [expr {1e12 * [dict get $delays divider_s]}]]
    set duty [dict get $parameters duty]
    foreach code {0 16 31} {
        spice::figure duty_trim${code}_pct [format %.3f [lindex [dict get $duty duty_pct_by_trim] $code]]
    }
    spice::figure detector_mv_per_pct [format %.3f [expr {1e3 * [dict get $duty detector_v_per_pct]}]]
    spice::figure detector_tau_ns [format %.3f [expr {1e9 * [dict get $duty detector_tau_s]}]]
    set noise [dict get $parameters noise]
    set ring [lindex [dict get $noise ring_phase] 0]
    set offset 1e6
    set phase_noise [expr {[dict get $ring white_rad2_hz] / $offset ** 2
                           + [dict get $ring flicker_rad2_hz2] / $offset ** 3}]
    if {$phase_noise > 0} {
        spice::figure ring_l1mhz_dbc_hz [format %.2f [expr {10 * log10($phase_noise / 2)}]]
    }
    spice::figure ring_white_rad2_hz [format %.4g [dict get $ring white_rad2_hz]]
    spice::figure ring_flicker_rad2_hz2 [format %.4g [dict get $ring flicker_rad2_hz2]]
    spice::figure dac_white_hz2_per_hz [format %.4g [dict get $noise dac_frequency white_hz2_per_hz]]
    spice::figure dac_flicker_hz2 [format %.4g [dict get $noise dac_frequency flicker_hz2]]
    spice::figure pump_white_a2_per_hz [format %.4g [dict get $noise pump_current white_a2_per_hz]]
    spice::figure pump_flicker_a2 [format %.4g [dict get $noise pump_current flicker_a2]]
}

# TRANSISTOR TRACE
# Text of a settling trace for the model's comparison: a comment line, the
# header as name = value lines in the order of trace_names, then one line a
# reference cycle from the step with its phase error in ps and its code.
# header holds every name of trace_names and no other. cycles holds one
# {error code} pair a cycle: the phase error at that cycle's rising reference
# edge in seconds (fb edge minus ref edge), and the code that the counter
# holds from that edge to the next, which the ring follows in that cycle. The
# counter's first step lands on the second edge, so the first pair's code is
# start_code.
proc modelrun::trace_text {comment header cycles} {
    variable trace_names
    variable trace_whole
    if {[string first \n $comment] >= 0} {
        return -code error "the trace's comment must be one line"
    }
    foreach name $trace_names {
        if {![dict exists $header $name]} {
            return -code error "the trace header has no $name"
        }
    }
    foreach name [dict keys $header] {
        if {$name ni $trace_names} {
            return -code error "$name is not a trace header name"
        }
    }
    modelfit::check_numbers [dict values $header] "the trace header"
    foreach name $trace_whole {
        if {![string is integer -strict [dict get $header $name]]} {
            return -code error "the trace header's $name is [dict get $header $name], not a whole number"
        }
    }
    if {[llength $cycles] < 8} {
        return -code error "the trace holds [llength $cycles] cycles, fewer than 8"
    }
    set lines [list "# $comment"]
    foreach name $trace_names {
        lappend lines "$name = [dict get $header $name]"
    }
    set index 0
    foreach pair $cycles {
        if {[llength $pair] != 2} {
            return -code error "cycle $index of the trace is '$pair', not a phase error and a code"
        }
        lassign $pair error code
        modelfit::check_numbers [list $error] "cycle $index of the trace"
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            return -code error "cycle $index of the trace has code '$code', not a whole number from 0 to 1023"
        }
        lappend lines "[format %.4f [expr {$error * 1e12}]] $code"
        incr index
    }
    if {[lindex $cycles 0 1] != [dict get $header start_code]} {
        return -code error "the first cycle's code [lindex $cycles 0 1] is not start_code [dict get $header start_code]"
    }
    return "[join $lines \n]\n"
}

# THE LOOP BENCH'S COMPARISON
# Waits for the block measurements that the loop bench started beside its runs
# (results in blocks_file, exit status in status_file), builds the parameter
# file from them with the loop's own gain fit at its band (fit: frequencies at
# codes 0, 512 and 1023), runs the model on the settling trace and returns its
# figures as a dict: step_error_pct, step_error_cycle, step_code_error_lsb and
# step_code_error_cycle. The model writes the trace and its own run side by
# side to comparison_file. The block runs' names, points and CPU seconds are
# appended to the caller's list variable statistics_name, whatever happens
# after them.
proc modelrun::loop_comparison {blocks_file status_file fit band ghz icp trace_file parameter_file comparison_file
                                generated_by statistics_name} {
    variable cpu
    upvar 1 $statistics_name statistics
    while {![file exists $status_file] || [file size $status_file] == 0} {
        after 1000
    }
    if {![file exists $blocks_file]} {
        return -code error "the block measurements stopped with status\
            [string trim [spice::read_file $status_file]] (see $blocks_file.log)"
    }
    set blocks [spice::read_file $blocks_file]
    foreach {name points seconds} [dict get $blocks statistics] {
        lappend statistics block_$name $points $seconds
    }
    if {[dict get $blocks status]} {
        return -code error "block measurements: [dict get $blocks message]"
    }
    set blocks::values [dict get $blocks values]
    dict set blocks::values ring_b$band [dict create frequencies $fit]
    set bands [lmap other {0 1 2 3 4 5 6 7} {dict get [blocks::value ring_b$other] frequencies}]
    write_parameters $parameter_file [parameters $bands $band $ghz $icp {} {}] $generated_by
    set before $cpu
    file delete $comparison_file
    set figures [report $parameter_file $trace_file $comparison_file]
    lappend statistics model 0 [expr {$cpu - $before}]
    set result [dict create]
    foreach name {step_error_pct step_error_cycle step_code_error_lsb step_code_error_cycle} {
        if {![dict exists $figures $name]} {
            return -code error "the model printed no $name"
        }
        dict set result $name [dict get $figures $name]
    }
    if {![file exists $comparison_file]} {
        return -code error "the model wrote no comparison to $comparison_file"
    }
    return $result
}

# THE MODEL
# Runs the model's report on a parameter file (and a transistor trace, when
# one is given, writing both side by side to comparison when that is named)
# and returns its figures as a dict in the order printed.
proc modelrun::report {parameters trace {comparison ""}} {
    set arguments [list report --parameters $parameters]
    if {$trace ne ""} {
        lappend arguments --trace $trace
    }
    if {$comparison ne ""} {
        lappend arguments --comparison $comparison
    }
    return [run_model $arguments]
}

# Runs the model's smallstep command and returns its figures as a dict. Give
# either step_ps, for the linear loop from that step in lock at the corner's
# loop plan and the time-domain model beside it, or trace, a settling trace of
# a small step, which sets the start of both and adds the trace's own run.
proc modelrun::small_step {parameters step_ps trace} {
    if {($step_ps eq "") == ($trace eq "")} {
        return -code error "the small step takes either a step in ps or a trace, and exactly one of them"
    }
    set names {smallstep_ps overshoot_pct settle_cycles_10pct settle_cycles_1ps}
    set arguments [list smallstep --parameters $parameters]
    set prefixes model_
    if {$trace eq ""} {
        modelfit::check_numbers [list $step_ps] "the small step"
        lappend arguments --step-ps $step_ps
    } else {
        lappend arguments --trace $trace
        set prefixes {transistor_ model_}
    }
    foreach prefix $prefixes {
        foreach name {overshoot_pct settle_cycles_10pct settled_10pct settle_cycles_1ps settled_1ps} {
            lappend names $prefix$name
        }
    }
    set figures [run_model $arguments]
    foreach name $names {
        if {![dict exists $figures $name]} {
            return -code error "the model's small step printed no $name"
        }
    }
    return $figures
}

# One run of the model (python -m model with arguments), its CPU time added
# to cpu. A missing model, a non-zero exit, a figure that is not a number or
# no figure at all fails, and lines that are not figures are passed over.
proc modelrun::run_model {arguments} {
    variable root
    variable cpu
    set python [file join $root build venv bin python]
    if {![file executable $python]} {
        return -code error "$python is missing: run make venv"
    }
    if {![file exists [file join $root model __init__.py]] && ![file exists [file join $root model __main__.py]]} {
        return -code error "the model (model/) is not in this tree"
    }
    set command [concat [list $python -m model] $arguments]
    set script "cd [list $root] && TIMEFORMAT='cpu %U %S'; { time [join [lmap word $command {list $word}]] ; } 2>&1"
    set status [catch {exec bash -c $script} output]
    if {![regexp {cpu ([0-9.]+) ([0-9.]+)\s*$} $output -> user system]} {
        return -code error "the model gave no timing:\n$output"
    }
    set cpu [expr {$cpu + $user + $system}]
    if {$status} {
        return -code error "the model failed:\n$output"
    }
    set figures [dict create]
    foreach line [lrange [split [string trimright $output] \n] 0 end-1] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        modelfit::check_numbers [list $value] "model figure $name"
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        return -code error "the model printed no figures:\n$output"
    }
    return $figures
}
