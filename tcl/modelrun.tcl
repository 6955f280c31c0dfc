package require Tcl 8.6
package require json::write

namespace eval modelrun {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cpu 0.0                  ;# CPU seconds of the model's own runs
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
    dict set result dac [dict create vdac_code0_v [dict get $dac vdac 0] vdac_code1023_v [dict get $dac vdac 1023] \
                             settle_s [dict get [blocks::value code_path] settle] \
                             idac_code0_a [dict get $dac idac 0] idac_code1023_a [dict get $dac idac 1023]]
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
    spice::figure vdac_mv_0 [format %.2f [expr {1e3 * [dict get $dac vdac_code0_v]}]]
    spice::figure vdac_mv_1023 [format %.2f [expr {1e3 * [dict get $dac vdac_code1023_v]}]]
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
# Text of a settling trace for the model's comparison: a comment line, then
# name = value lines, then one phase error a line in ps. errors are in seconds,
# one a reference cycle from the step.
proc modelrun::trace_text {comment header errors} {
    if {[string first \n $comment] >= 0} {
        return -code error "the trace's comment must be one line"
    }
    foreach name {start_error_ps start_code band n} {
        if {![dict exists $header $name]} {
            return -code error "the trace header has no $name"
        }
    }
    modelfit::check_numbers [concat [dict values $header] $errors] "trace"
    if {[llength $errors] < 8} {
        return -code error "the trace holds [llength $errors] phase errors, fewer than 8"
    }
    set lines [list "# $comment"]
    dict for {name value} $header {
        lappend lines "$name = $value"
    }
    foreach error $errors {
        lappend lines [format %.4f [expr {$error * 1e12}]]
    }
    return "[join $lines \n]\n"
}

# THE LOOP BENCH'S COMPARISON
# Waits for the block measurements that the loop bench started beside its runs
# (results in blocks_file, exit status in status_file), builds the parameter
# file from them with the loop's own gain fit at its band (fit: frequencies at
# codes 0, 512 and 1023), runs the model on the settling trace and returns its
# step_error_pct. The block runs' names, points and CPU seconds are appended to
# the caller's list variable statistics_name, whatever happens after them.
proc modelrun::loop_comparison {blocks_file status_file fit band ghz icp trace_file parameter_file generated_by
                                statistics_name} {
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
    set figures [report $parameter_file $trace_file]
    lappend statistics model 0 [expr {$cpu - $before}]
    if {![dict exists $figures step_error_pct]} {
        return -code error "the model printed no step_error_pct"
    }
    return [dict get $figures step_error_pct]
}

# THE MODEL
# Runs the model's report on a parameter file (and a transistor trace, when
# one is given) and returns its figures as a dict in the order printed. A
# missing model, a non-zero exit, a line that is not a figure or no figure at
# all fails.
proc modelrun::report {parameters trace} {
    variable root
    variable cpu
    set python [file join $root build venv bin python]
    if {![file executable $python]} {
        return -code error "$python is missing: run make venv"
    }
    if {![file exists [file join $root model __init__.py]] && ![file exists [file join $root model __main__.py]]} {
        return -code error "the model (model/) is not in this tree"
    }
    set command [list $python -m model report --parameters $parameters]
    if {$trace ne ""} {
        lappend command --trace $trace
    }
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
