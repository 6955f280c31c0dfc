package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set failures 0

proc problem {message} {
    puts $message
    incr ::failures
}

# LISTED MISSES
set misses [dict create]
set f [open [file join $here misses]]
set number 0
while {[gets $f line] >= 0} {
    incr number
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0} continue
    if {[llength $words] < 4} {
        problem "misses line $number needs a test name and a reason of three words or more"
        continue
    }
    dict set misses [lindex $words 0] [join [lrange $words 1 end]]
}
close $f

# RUN EVERY FILE
# Each file runs in its own tclsh, and a file counts only when its tcltest summary
# agrees with the PASSED and FAILED lines read from it.
set passed [dict create]
set failed [dict create]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    problem "no test files in $here"
}
foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file -verbose pe 2>@1} output]
    set file_passed [regexp -all -line -inline {^\+\+\+\+ (\S+) PASSED$} $output]
    set file_failed [regexp -all -line -inline {^==== (\S+) FAILED$} $output]
    foreach {line test} [concat $file_passed $file_failed] {
        if {[dict exists $passed $test] || [dict exists $failed $test]} {
            problem "test name $test is used twice"
        }
    }
    foreach {line test} $file_passed {dict set passed $test $name}
    foreach {line test} $file_failed {dict set failed $test $name}
    if {$status
        || ![regexp -line {\sTotal\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$} $output -> total good skipped bad]
        || $skipped != 0 || $good != [llength $file_passed] / 2 || $bad != [llength $file_failed] / 2} {
        problem "$name did not run to a clean summary:\n$output"
        continue
    }
    set unlisted {}
    foreach {line test} $file_failed {
        if {![dict exists $misses $test]} {lappend unlisted $test}
    }
    if {[llength $unlisted] > 0} {
        puts $output
    }
    puts "$name: $good passed, [expr {$bad - [llength $unlisted]}] listed misses, [llength $unlisted] failed"
}

# VERDICT
dict for {test reason} $misses {
    if {[dict exists $failed $test]} {
        puts "listed miss $test: $reason"
    } elseif {[dict exists $passed $test]} {
        problem "listed miss $test passes: take it off tests/misses"
    } else {
        problem "listed miss $test is not a test of any file"
    }
}
dict for {test name} $failed {
    if {![dict exists $misses $test]} {
        problem "FAILED $test ($name)"
    }
}

puts "tests: [dict size $passed] passed, $failures failed"
exit [expr {$failures > 0}]
