package require Tcl 8.6

# Icarus 13 has no unpacked array parameters, so its builds include a flat copy
# of the pump table. Usage: tclsh scripts/pump_table.tcl rtl/pump_table.svh OUTPUT

proc pump_table_values {text} {
    if {![regexp {localparam\s+logic\s+\[1:0\]\s+PUMP_TABLE\s+\[0:2\]\[0:7\]\s*=\s*'\{(.*)\}\s*;} $text -> body]} {
        return -code error "no PUMP_TABLE \[0:2\]\[0:7\] declaration"
    }
    set body [regsub -all {//[^\n]*} $body ""]
    set rows [regexp -all -inline {'\{([^\{\}]*)\}} $body]
    if {[llength $rows] != 6} {
        return -code error "PUMP_TABLE holds [expr {[llength $rows] / 2}] rows, not 3"
    }
    set remainder [string trim [regsub -all {'\{[^\{\}]*\}} $body ""]]
    if {![regexp {^[,\s]*$} $remainder]} {
        return -code error "unexpected text between the rows: $remainder"
    }
    set values {}
    foreach {whole row} $rows {
        set entries [split $row ,]
        if {[llength $entries] != 8} {
            return -code error "a row holds [llength $entries] settings, not 8: $row"
        }
        foreach entry $entries {
            if {![regexp {^\s*2'd([0-3])\s*$} $entry -> value]} {
                return -code error "not a setting from 2'd0 to 2'd3: [string trim $entry]"
            }
            lappend values $value
        }
    }
    return $values
}

# Mode m and band b sit at bits m * 16 + b * 2 and up.
proc pump_table_flat {values} {
    set flat 0
    set index 0
    foreach value $values {
        set flat [expr {$flat | ($value << (2 * $index))}]
        incr index
    }
    set lines {}
    lappend lines "// Written by scripts/pump_table.tcl from rtl/pump_table.svh."
    lappend lines [format "localparam logic \[47:0\] PUMP_TABLE_FLAT = 48'h%012x;" $flat]
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/pump_table.tcl TABLE OUTPUT"
        exit 2
    }
    lassign $argv source target
    if {[catch {
        set f [open $source]
        set text [read $f]
        close $f
        set flat [pump_table_flat [pump_table_values $text]]
        file mkdir [file dirname $target]
        set f [open $target w]
        puts -nonewline $f $flat
        close $f
    } message]} {
        puts stderr "pump_table: $source: $message"
        exit 1
    }
}
