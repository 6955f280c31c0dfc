#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "kitcells: $message"
    exit 1
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/kitcells.tcl OUTDIR CELL ..."
    exit 2
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
# The transistor view, not the extracted one, because the extracted buffer's
# 85 nodes cost about eight times the CPU of the loop deck's logic shell. The
# view carries no junction geometry, and none is added: with our estimate on
# its rvt devices the whole deck found no operating point.
set source [file join $env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_R.cdl]
if {![file exists $source]} {
    fail "no kit netlist $source"
}
set f [open $source]
set text [read $f]
close $f

set outdir [lindex $argv 0]
file mkdir $outdir
foreach cell [lrange $argv 1 end] {
    set body {}
    set ports {}
    set inside 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[string equal -nocase [lindex $fields 0] .subckt] && [lindex $fields 1] eq $cell} {
                set ports [lrange $fields 2 end]
                set inside 1
            }
            continue
        }
        if {[string equal -nocase [lindex $fields 0] .ends]} {
            set inside 0
            break
        }
        if {[llength $fields] == 0 || [string match {\**} [lindex $fields 0]]} {
            continue
        }
        if {![string match -nocase m* [lindex $fields 0]]} {
            fail "$cell holds [lindex $fields 0], which is not a transistor"
        }
        if {![regexp {nfin=([0-9]+)} $line -> nfin] || ![regexp {\ml=([0-9.]+n)} $line -> length]} {
            fail "$cell: no l or nfin on [lindex $fields 0]"
        }
        lappend body "N[lindex $fields 0] [join [lrange $fields 1 5]] l=$length nfin=$nfin"
    }
    if {[llength $body] == 0} {
        fail "no cell $cell in $source"
    }
    set supplies [lmap port {VSS VDD} {expr {$port in $ports ? $port : [fail "$cell has no $port"]}}]
    set signals [lmap port $ports {expr {$port in {VSS VDD} ? [continue] : $port}}]
    set order [concat $supplies $signals]

    set nets {}
    foreach line $body {
        foreach node [lrange [regexp -all -inline {\S+} $line] 1 4] {
            if {$node ni $ports} {
                dict set nets $node 1
            }
        }
    }
    # Ports in the order of the kit's extracted view, so instances fit either.
    set out [list "* $cell, from the kit's transistor netlist by scripts/kitcells.tcl" \
                 ".subckt $cell [join $order]"]
    lappend out {*}$body
    set index 0
    foreach net [lsort [dict keys $nets]] {
        lappend out "Cwire[incr index] $net VSS {wire_cap}"
    }
    lappend out ".ends $cell" ""
    set f [open [file join $outdir $cell.spice] w]
    puts -nonewline $f [join $out \n]
    close $f
}
