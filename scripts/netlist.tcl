#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]

# JUNCTION ESTIMATE
# A fin at 27 nm pitch with 34 nm of diffusion between gates on each side.
set fin_area  0.92e-15
set fin_perim 54e-9
set end_perim 68e-9

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

proc run_xschem {schematic workdir} {
    global root env
    if {![info exists env(HOME)] || $env(HOME) eq ""} {
        fail "HOME is not set"
    }
    file mkdir [file join $env(HOME) .xschem]
    set rc [file join $root cells xschemrc]
    # Parallel xschem runs need the in-memory undo buffer.
    if {[catch {exec xschem -n -s -q -x --rcfile $rc --tcl {set undo_type memory} \
                     -o $workdir $schematic 2>@1} message]} {
        fail "xschem failed on $schematic: $message"
    }
    set name [file rootname [file tail $schematic]]
    set out [file join $workdir $name.spice]
    if {![file exists $out]} {
        fail "xschem wrote no netlist for $schematic"
    }
    set f [open $out]
    set text [read $f]
    close $f
    return $text
}

proc joined_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc element_nodes {fields} {
    set kind [string tolower [string index [lindex $fields 0] 0]]
    switch -- $kind {
        n { return [lrange $fields 1 4] }
        r - c { return [lrange $fields 1 2] }
        default { return -code error "element [lindex $fields 0] is not a FinFET, resistor or capacitor" }
    }
}

proc convert {schematic outdir} {
    global fin_area fin_perim end_perim
    set name [file rootname [file tail $schematic]]
    set workdir [file join $outdir .xschem.$name]
    file delete -force $workdir
    file mkdir $workdir
    set text [run_xschem $schematic $workdir]
    file delete -force $workdir

    set ports {}
    set body {}
    set nets {}
    set seen_subckt 0
    foreach line [joined_lines $text] {
        set trimmed [string trim $line]
        if {[regexp {^\*\*\.subckt\s+(\S+)\s*(.*)$} $trimmed -> subname portlist]} {
            if {$subname ne $name} {
                fail "$schematic netlists as $subname"
            }
            set ports [regexp -all -inline {\S+} $portlist]
            set seen_subckt 1
            continue
        }
        if {$trimmed eq "" || [string match {\**} $trimmed] || [string match .end* $trimmed]} {
            continue
        }
        if {[string match .* $trimmed]} {
            fail "$schematic carries the control line '$trimmed'"
        }
        set fields [regexp -all -inline {\S+} $trimmed]
        if {[catch {element_nodes $fields} nodes]} {
            fail "$schematic: $nodes"
        }
        foreach node $nodes {
            dict set nets $node 1
        }
        if {[string match -nocase n* [lindex $fields 0]]} {
            if {![regexp {nfin=([0-9.]+)} $trimmed -> nfin]} {
                fail "$schematic: [lindex $fields 0] has no nfin"
            }
            set area [format %.4g [expr {$nfin * $fin_area}]]
            set perim [format %.4g [expr {$nfin * $fin_perim + $end_perim}]]
            append trimmed " asej=$area adej=$area psej=$perim pdej=$perim"
        }
        lappend body $trimmed
    }
    if {!$seen_subckt} {
        fail "$schematic has no ports"
    }
    if {"vss" ni $ports} {
        fail "$schematic has no vss port for its wire loads"
    }

    set out [list "* $name, netlisted from [file tail $schematic] by scripts/netlist.tcl" \
                 ".subckt $name [join $ports]"]
    lappend out {*}$body
    set index 0
    foreach net [lsort [dict keys $nets]] {
        if {$net in $ports || $net eq "0"} {
            continue
        }
        incr index
        lappend out "Cwire$index $net vss {wire_cap}"
    }
    lappend out ".ends $name" ""

    set target [file join $outdir $name.spice]
    set f [open $target.tmp w]
    puts -nonewline $f [join $out \n]
    close $f
    file rename -force $target.tmp $target
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/netlist.tcl OUTDIR SCHEMATIC ..."
    exit 2
}
set outdir [lindex $argv 0]
file mkdir $outdir
foreach schematic [lrange $argv 1 end] {
    convert [file normalize $schematic] $outdir
}
