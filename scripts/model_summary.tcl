set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {spice measure modelfit modelrun} {
    source [file join $root tcl $file.tcl]
}
lassign $argv corner
set folder [file join $root build signoff giga_retain.sim.model spec model $corner]

# FIGURES OF THE MODEL BENCH
set log [file join $folder command.log]
if {![file exists $log]} {
    puts stderr "model: no model bench run at the $corner corner in [file dirname $folder]"
    exit 1
}
set figures [dict create]
foreach line [split [spice::read_file $log] \n] {
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
    }
}
puts "model at the $corner corner (model bench, parameters from this corner's block runs):"
set units {
    bandwidth_mhz MHz
    phase_margin_deg deg
    random_jitter_ps {ps rms, an estimate from .noise and the impulse sensitivity}
    relock_us us
}
foreach {name unit} $units {
    if {![dict exists $figures $name]} {
        puts stderr "model: the bench printed no $name (see $log)"
        exit 1
    }
    puts "  $name = [dict get $figures $name] ($unit)"
}

# PHASE STEP AGAINST TRANSISTORS
# The newest settling trace of a loop run at this corner in build/, or else
# the committed one.
set found {}
foreach file [glob -nocomplain [file join $root build signoff * spec loop $corner settle_trace.txt]] {
    if {[string match "# settling trace of the loop bench*" [lindex [split [spice::read_file $file] \n] 0]]} {
        lappend found $file
    }
}
set committed [file join $root model traces $corner.txt]
if {[llength $found] > 0} {
    set trace [lindex [lsort -command {apply {{a b} {expr {[file mtime $b] - [file mtime $a]}}}} $found] 0]
} elseif {[file exists $committed]} {
    set trace $committed
} else {
    puts "  step_error_pct: none, because no loop run at the $corner corner has left a settling\
        trace in build/ and model/traces/$corner.txt does not exist"
    exit 0
}
set text [spice::read_file $trace]
set first [lindex [split $text \n] 0]
set relative [string range $trace [expr {[string length $root] + 1}] end]
if {![regexp -line {^start_vf_minus_vdac_v\s*=} $text]} {
    puts "  step_error_pct: none, because $relative holds one column, a form that the model no longer\
        reads. The next loop run at the $corner corner writes the two-column form."
    exit 0
}
if {[catch {modelrun::report [file join $folder model_parameters.json] $trace} result]} {
    puts stderr "model: $result"
    exit 1
}
foreach name {step_error_pct step_code_error_lsb} {
    if {![dict exists $result $name]} {
        puts stderr "model: the model printed no $name"
        exit 1
    }
}
puts "  step_error_pct = [dict get $result step_error_pct] (% of the step, against $relative: [string trimleft $first {# }])"
puts "  step_code_error_lsb = [dict get $result step_code_error_lsb] (largest code difference over the run)"
