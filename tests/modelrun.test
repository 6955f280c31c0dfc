package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl modelfit.tcl]
source [file join $here .. tcl modelrun.tcl]
package require json

# HELPERS
proc trace_header {args} {
    return [dict merge [dict create start_error_ps 40.0 start_code 328 band 3 n 14 icp 1 gear 0 start_vf_v 0.2712 \
                            start_vf_minus_vdac_v -0.0004 f_start_hz 3499906044.9 k_hz_per_lsb 742232.5] $args]
}

proc trace_cycles {first} {
    set cycles [list [list 40e-12 $first]]
    foreach error {35.5e-12 -1.25e-12 0 1e-12 2e-12 3e-12 4e-12} code {329 330 331 330 329 330 331} {
        lappend cycles [list $error $code]
    }
    return $cycles
}

proc case_parameters {corner} {
    return [json::json2dict [spice::read_file [file join $::here cases model_parameters_$corner.json]]]
}

# TRANSISTOR TRACE
test trace-text-missing {a header without start_code fails} -body {
    modelrun::trace_text "loop run at typical" [dict remove [trace_header] start_code n] [trace_cycles 328]
} -returnCodes error -match glob -result {the trace header has no start_code}

test trace-text-lines {every header name and a pair of columns a cycle} -body {
    set header [trace_header]
    set shuffled [dict create]
    foreach name [lreverse [dict keys $header]] {
        dict set shuffled $name [dict get $header $name]
    }
    modelrun::trace_text "loop run at typical" $shuffled [trace_cycles 328]
} -result [join {
    "# loop run at typical" "start_error_ps = 40.0" "start_code = 328" "band = 3" "n = 14" "icp = 1" "gear = 0"
    "start_vf_v = 0.2712" "start_vf_minus_vdac_v = -0.0004" "f_start_hz = 3499906044.9" "k_hz_per_lsb = 742232.5"
    "40.0000 328" "35.5000 329" "-1.2500 330" "0.0000 331" "1.0000 330" "2.0000 329" "3.0000 330" "4.0000 331" ""} \n]

test trace-text-bad {a name too many, a fractional code or setting, a short trace, a garbled or lone value, a code
    outside the DAC, a first code that is not the start code, a two-line comment} -body {
    set cycles [trace_cycles 328]
    list [catch {modelrun::trace_text x [trace_header vf 0.3] $cycles}] \
        [catch {modelrun::trace_text x [trace_header icp 1.5] $cycles}] \
        [catch {modelrun::trace_text x [trace_header start_code 328.0] $cycles}] \
        [catch {modelrun::trace_text x [trace_header] [lrange $cycles 0 6]}] \
        [catch {modelrun::trace_text x [trace_header] [lreplace $cycles 3 3 {nan 331}]}] \
        [catch {modelrun::trace_text x [trace_header] [lreplace $cycles 3 3 {1e-12}]}] \
        [catch {modelrun::trace_text x [trace_header] [lreplace $cycles 3 3 {1e-12 1024}]}] \
        [catch {modelrun::trace_text x [trace_header] [lreplace $cycles 3 3 {1e-12 330.5}]}] \
        [catch {modelrun::trace_text x [trace_header] [trace_cycles 327]}] \
        [catch {modelrun::trace_text "x\ny" [trace_header] $cycles}] \
        [catch {modelrun::trace_text x [trace_header f_start_hz fast] $cycles}]
} -result {1 1 1 1 1 1 1 1 1 1 1}

# FIGURES
test print-figures-dac {vdac and idac at the three codes and the bow of each against its end points} -body {
    set printed [dict create]
    rename spice::figure real_figure
    proc spice::figure {name value} {
        dict set ::printed $name $value
    }
    set parameters [case_parameters typical]
    dict set parameters pump vf_v 0.27
    dict set parameters comparator gain 4.2
    try {
        modelrun::print_figures $parameters
    } finally {
        rename spice::figure {}
        rename real_figure spice::figure
    }
    lmap name {vdac_mv_0 vdac_mv_512 vdac_mv_1023 idac_ua_0 idac_ua_512 idac_ua_1023 vdac_bow_lsb idac_bow_lsb} {
        dict get $printed $name
    }
} -result {195.55 313.85 423.43 31.080 50.770 69.990 19.07 5.68}

# SMALL STEP
# These run the model (build/venv), as the benches do.
test small-step-plan {the linear loop from 5 ps in lock at the typical plan} -body {
    set figures [modelrun::small_step [file join $here cases model_parameters_typical.json] 5 ""]
    list [dict keys $figures] [dict get $figures smallstep_ps] \
        [expr {[dict get $figures settle_cycles_10pct] > [dict get $figures settle_cycles_1ps]}] \
        [expr {[dict get $figures overshoot_pct] > 0}]
} -result {{smallstep_ps overshoot_pct settle_cycles_10pct settle_cycles_1ps model_overshoot_pct\
    model_settle_cycles_10pct model_settled_10pct model_settle_cycles_1ps model_settled_1ps} 5.000 1 1}

test small-step-trace {a trace written here is read by the model, and its own figures come back} -body {
    set file [makeFile {} small_trace.txt]
    set cycles {}
    set code 727
    foreach error {5 5 4.8 4.3 3.9 3.4 3.1 2.6 2.3 1.9 1.6 1.1 0.8 0.3 0.0 -0.5 -0.7} {
        lappend cycles [list [expr {$error * 1e-12}] $code]
    }
    for {set cycle 0} {$cycle < 40} {incr cycle} {
        lappend cycles [list [expr {($cycle % 2 ? 0.2 : -0.2) * 1e-12}] $code]
    }
    spice::write_file $file [modelrun::trace_text "made by the test" \
                                 [trace_header start_error_ps 5.0 start_code 727 start_vf_minus_vdac_v 0.0 \
                                      f_start_hz 3.5e9 k_hz_per_lsb 7.4e5] $cycles]
    set figures [modelrun::small_step [file join $here cases model_parameters_typical.json] "" $file]
    lmap name {smallstep_ps transistor_overshoot_pct transistor_settle_cycles_10pct transistor_settled_10pct
        transistor_settle_cycles_1ps transistor_settled_1ps} {dict get $figures $name}
} -cleanup {
    removeFile small_trace.txt
} -result {5.000 14.00 17 1 12 1}

test small-step-bad {a step and a trace together, or neither, fail before the model runs} -body {
    list [catch {modelrun::small_step x.json 5 trace.txt}] [catch {modelrun::small_step x.json "" ""}]
} -result {1 1}

cleanupTests
