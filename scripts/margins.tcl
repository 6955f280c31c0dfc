# Prints the margin table of a wires2x or crossings rerun, and writes it beside
# the rerun's folder as margins.md.
#
#   tclsh scripts/margins.tcl wires2x REFERENCE FOLDER BENCHES
#   tclsh scripts/margins.tcl crossings REFERENCE FOLDER BENCHES
#
# REFERENCE is the spec folder of a sign-off run at 1x wires (the figures
# beside which the rerun's stand), FOLDER the rerun's folder, whose spec
# folders (FOLDER/spec, or FOLDER/*/spec for runs side by side) hold its
# figures, and BENCHES the benches whose rows the table holds. FOLDER also
# holds wall_s.txt and times.txt, the wall seconds and the shell's times
# output that the Makefile wrote, for the table's last line.
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl margins.tcl]

proc fail {message} {
    puts stderr "margins: $message"
    exit 2
}

if {[llength $argv] != 4 || [lindex $argv 0] ni {wires2x crossings}} {
    fail "usage: tclsh scripts/margins.tcl wires2x|crossings REFERENCE FOLDER BENCHES"
}
lassign $argv mode reference_spec folder benches
set rerun_specs [lsort [concat [glob -nocomplain -type d [file join $folder spec]] \
                            [glob -nocomplain -type d [file join $folder * spec]]]]
if {[llength $rerun_specs] == 0} {
    fail "no spec folder under $folder"
}
set rerun_spec [join $rerun_specs " and "]
set root [file join $here ..]

if {[catch {
    set rows [margins::rows_of [margins::read_rows $root signoff/giga_retain.toml] $benches]
    set reference [margins::read_figures $reference_spec]
    set rerun [dict create]
    foreach spec $rerun_specs {
        set rerun [dict merge $rerun [margins::read_figures $spec]]
    }
} message]} {
    fail $message
}

# The reference run's commit, where its folder sits in a clone.
proc revision {spec} {
    if {[catch {exec git -C [file dirname $spec] rev-parse --short HEAD} commit]} {
        return "an unknown commit"
    }
    return "commit $commit"
}

set lines {}
if {$mode eq "wires2x"} {
    lappend lines "# Margins at 2x wire load" ""
    lappend lines "Every local net at 0.30 fF in place of 0.15 fF (GIGA_WIRE_SCALE=2), schematic." \
        "1x wires: the sign-off run in $reference_spec ([revision $reference_spec])." \
        "2x wires: the rerun in $rerun_spec. A margin is the figure's distance inside" \
        "its limit in the row's unit, negative where it misses. \"no figure\" is a bench" \
        "that printed none at that corner; its log is under the run's folder." ""
    lappend lines {*}[margins::wires_table $rows $reference $rerun {typical slow fast}]
    lappend lines "" "## Loop and oscillator figures" "" \
        "The loop bench's settling run and its runs in lock on transistors, and the oscillator gain" \
        "that the model bench measures at the loop's band and feeds the model with; no row judges" \
        "these lines." ""
    set names {loop.settle_locked loop.settle_error_ps loop.settle_window_pp_ps loop.settle_code loop.dj_pp_ps
        loop.static_phase_error_ps loop.duty_pct loop.step_error_pct loop.cpu_s
        model.k_mhz_per_lsb_b3 model.k_mhz_per_lsb_b4 model.vdac_mv_0 model.vdac_mv_1023 vco.cpu_s}
    lappend lines {*}[margins::figures_table $names $reference $rerun {typical slow fast}]
} else {
    set places {}
    foreach place [lsort [dict keys $rerun]] {
        if {[catch {margins::crossing_label $place} label]} {
            fail $label
        }
        lappend places [list [lindex $label 0] $place [lindex $label 1]]
    }
    lappend lines "# Margins at the crossings" ""
    lappend lines "The crossings of the supply and temperature ranges that the sign-off corners leave out," \
        "with the passives at the extreme opposite to the transistors', schematic at 1x wires." \
        "Sign-off corner: the run in $reference_spec ([revision $reference_spec]), at the" \
        "corner of the crossing's process. Crossing: the rerun in $rerun_spec. A margin is the" \
        "figure's distance inside its limit in the row's unit, negative where it misses." ""
    lappend lines {*}[margins::crossing_table $rows $reference $rerun $places]
}

# TIME
set time_line "Wall time and CPU: not recorded (no wall_s.txt and times.txt in $folder)"
if {[file readable [file join $folder wall_s.txt]] && [file readable [file join $folder times.txt]]} {
    if {[catch {
        set wall [string trim [margins::read_text [file join $folder wall_s.txt]]]
        set cpu [margins::children_cpu [margins::read_text [file join $folder times.txt]]]
    } message]} {
        fail $message
    }
    set time_line "Wall time $wall s; CPU of every process that the run started $cpu s."
}
lappend lines "" $time_line

set out [file join $folder margins.md]
set f [open $out w]
puts $f [join $lines \n]
close $f
puts [join $lines \n]
puts "\nmargins: written to $out"
