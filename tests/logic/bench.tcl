package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] steps.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join $logic::root build logic]
}
file mkdir $dir
cd $logic::root
set cpu 0.0

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# DIRECTED TESTBENCHES AND RESET TEST
if {[catch {logic::icarus $dir logic_tb.sv logic_tb} directed]} {
    fail $directed
}
if {[catch {logic::icarus $dir wrapper_tb.sv wrapper_tb \
                {+band=5 +trim=9 +icp=2 +nsel=2 +code=600 +standby=200 +wake=210} 1} wrapper]} {
    fail $wrapper
}
if {[catch {logic::icarus $dir reset_tb.sv reset_tb} reset]} {
    fail $reset
}
foreach {result name variable} [list $directed failures directed_failures \
                                    $directed unknown_outputs directed_unknown \
                                    $wrapper failures wrapper_failures \
                                    $wrapper unknown_outputs wrapper_unknown \
                                    $reset unknown_outputs reset_unknown \
                                    $reset checks reset_checks] {
    if {[catch {logic::figure [dict get $result output] $name} $variable]} {
        fail "[set $variable]"
    }
}
set directed_failures [expr {$directed_failures + $wrapper_failures}]
set directed_unknown [expr {$directed_unknown + $wrapper_unknown}]
set cpu [expr {$cpu + [dict get $directed cpu] + [dict get $wrapper cpu] + [dict get $reset cpu]}]

# COCOTB BENCH AROUND THE PLANT
set python [file join $logic::root build venv bin python]
if {![file executable $python]} {
    fail "$python is missing: run make venv"
}
set include [logic::flat_table [file join $dir rtl]]
set cocotb [logic::timed $dir cocotb \
                "[list $python] [list [file join $logic::root tests logic cocotb_run.py]] --build [list [file join $dir cocotb]] --include [list $include]"]
set cpu [expr {$cpu + [dict get $cocotb cpu]}]
set output [dict get $cocotb output]
puts [join [regexp -all -line -inline {^case .*$|^listed miss .*$} $output] \n]
if {[dict get $cocotb status] != 0} {
    puts $output
    fail "the cocotb bench stopped with status [dict get $cocotb status]"
}
foreach name {cases case_failures listed_misses} {
    if {[catch {logic::figure $output $name} value]} {
        fail "cocotb bench: $value"
    }
    set $name $value
}
if {$cases == 0} {
    fail "the cocotb bench ran no case"
}

# FIGURES
puts "directed_failures = $directed_failures"
puts "case_failures = $case_failures"
puts "listed_misses = $listed_misses"
puts "reset_checks = $reset_checks"
puts "failures = [expr {$directed_failures + $case_failures}]"
puts "unknown_outputs = [expr {$reset_unknown + $directed_unknown}]"
puts "cpu_s = [format %.1f $cpu]"
