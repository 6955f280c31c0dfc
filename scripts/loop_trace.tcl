set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lassign $argv corner
if {$corner eq ""} {
    puts stderr "loop-trace: name the corner"
    exit 2
}

# The newest settling trace of a loop run at this corner, from signoff sim or
# signoff run. Other traces in the run folders are passed over.
proc first_line {path} {
    set f [open $path]
    set line [gets $f]
    close $f
    return $line
}
set found {}
foreach file [glob -nocomplain [file join $root build signoff * spec loop $corner settle_trace.txt]] {
    if {[string match "# settling trace of the loop bench*" [first_line $file]]} {
        lappend found $file
    }
}
if {[llength $found] == 0} {
    puts stderr "loop-trace: no loop run at the $corner corner has left a settling trace in build/signoff"
    exit 1
}
set newest [lindex [lsort -command {apply {{a b} {expr {[file mtime $b] - [file mtime $a]}}}} $found] 0]

set f [open $newest]
set text [read $f]
close $f
set lines [split [string trimright $text \n] \n]
set relative [string range $newest [expr {[string length $root] + 1}] end]
set lines [linsert $lines 1 "# copied from $relative by make loop-trace"]

file mkdir [file join $root model traces]
set target [file join $root model traces $corner.txt]
set f [open $target w]
puts $f [join $lines \n]
close $f
puts "loop-trace: $relative -> model/traces/$corner.txt"
