package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] steps.tcl]

set dir [file join $logic::root build tests logic]
file mkdir $dir
set status 0

foreach {testbench top names plusargs wrapper} {
    logic_tb.sv   logic_tb   {failures unknown_outputs} {} 0
    reset_tb.sv   reset_tb   {unknown_outputs} {} 0
    wrapper_tb.sv wrapper_tb {failures unknown_outputs}
        {+band=5 +trim=9 +icp=2 +nsel=2 +code=600 +standby=200 +wake=210} 1
} {
    if {[catch {logic::icarus $dir $testbench $top $plusargs $wrapper} result]} {
        puts stderr $result
        set status 1
        continue
    }
    set output [dict get $result output]
    foreach name $names {
        if {[catch {logic::figure $output $name} count]} {
            puts stderr "$testbench: $count"
            set status 1
        } elseif {$count != 0} {
            puts [string trim $output]
            set status 1
        }
        puts "$testbench: $name = $count"
    }
}
exit $status
