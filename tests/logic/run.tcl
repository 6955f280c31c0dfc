package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build [file join $root build tests logic]
file mkdir $build
cd $root

# COMPILE
# The testbench goes first so that the RTL inherits its timescale.
set sources [list tests/logic/logic_tb.sv]
foreach file [lsort [glob rtl/*.sv]] {
    if {[file tail $file] ne "cosim_wrapper.sv"} {
        lappend sources $file
    }
}
set image [file join $build logic_tb.vvp]
if {[catch {exec iverilog -g2012 -o $image -s logic_tb {*}$sources 2>@1} message]} {
    puts stderr "iverilog failed: $message"
    exit 1
}

# RUN
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts $output
    puts stderr "vvp failed"
    exit 1
}
puts $output

# VERDICT
set status 0
foreach name {failures unknown_outputs} {
    if {![regexp -line "^$name = (\[0-9\]+)\$" $output -> count]} {
        puts stderr "the testbench printed no $name"
        set status 1
    } elseif {$count != 0} {
        set status 1
    }
}
exit $status
