package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl flowreport.tcl]
set config [file join $root flow config.mk]
set sdc [file join $root flow giga_retain_logic.sdc]
set work [file join $root build flow]
set base [list asap7 giga_retain_logic base]
set results [file join $work results {*}$base]
set logs [file join $work logs {*}$base]
set reports [file join $work reports {*}$base]
set cpu 0.0

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc contents {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Runs a command in bash from the flow's folder with its output in a log, and
# returns the output. CPU seconds, children included, add to the total.
proc timed {name command} {
    global work cpu
    set log [file join $work $name.log]
    set timing [file join $work $name.time]
    file delete -force $log $timing
    set script "cd [list $work] && TIMEFORMAT='cpu %U %S'; { time $command > [list $log] 2>&1; } 2> [list $timing]"
    set status [catch {exec bash -c $script}]
    if {[file exists $timing] && [regexp {cpu ([0-9.]+) ([0-9.]+)} [contents $timing] -> user system]} {
        set cpu [expr {$cpu + $user + $system}]
    }
    set output [expr {[file exists $log] ? [contents $log] : ""}]
    if {$status} {
        puts [join [lrange [split $output \n] end-40 end] \n]
        fail "$name failed, its log is $log"
    }
    return $output
}

proc figure {output name} {
    if {[catch {flowreport::figure $output $name} value]} {
        fail $value
    }
    return $value
}

set make "env TMPDIR=/tmp make -f [list $::env(FLOW_HOME)/Makefile] DESIGN_CONFIG=[list $config] WORK_HOME=[list $work] NUM_CORES=2"

# FLOW
# Each run starts from RTL, so no figure can come from an older layout.
file mkdir $work
foreach folder {results logs reports objects} {
    file delete -force [file join $work $folder {*}$base]
}
timed flow $make

# LIBRARY LISTS
foreach list {WC_LIB_FILES BC_LIB_FILES TC_NLDM_LIB_FILES} {
    if {[catch {flowreport::library_list [timed print_$list "$make print-$list"] $list} files]} {
        fail $files
    }
    set libraries($list) $files
}

# ROUTING AND DRC
if {[catch {flowreport::route_violations [contents [file join $logs 5_2_route.log]] \
                [contents [file join $reports 5_route_drc.rpt]]} routing]} {
    fail $routing
}
if {![file exists [file join $results 6_final.odb]] || ![file exists [file join $results 6_final.spef]]} {
    fail "the flow left no final database and parasitics"
}

# TIMING
# One openroad session a corner, each with only that corner's Liberty.
set env(TIMING_SDC) $sdc
set env(RESULTS_DIR) $results
foreach {corner list} {slow WC_LIB_FILES fast BC_LIB_FILES} {
    set env(TIMING_LIBS) $libraries($list)
    set output [timed timing_$corner "openroad -exit -no_init [list [file join $root flow timing.tcl]]"]
    set setup($corner) [figure $output setup_slack_ns]
    set hold($corner) [figure $output hold_slack_ns]
}

# POWER
# At typical Liberty, with the activities that flow/power.tcl sets.
set env(POWER_LIBS) $libraries(TC_NLDM_LIB_FILES)
set output [timed power "openroad -exit -no_init [list [file join $root flow power.tcl]]"]
foreach name {cell_count area_um2 active_power_mw standby_power_mw} {
    set $name [figure $output $name]
}

# FIGURES
puts "route_drc = [dict get $routing route_drc]"
puts "antenna_nets = [dict get $routing antenna_nets]"
puts "violations = [expr {[dict get $routing route_drc] + [dict get $routing antenna_nets]}]"
puts "setup_slack_slow_ns = $setup(slow)"
puts "setup_slack_fast_ns = $setup(fast)"
puts "hold_slack_slow_ns = $hold(slow)"
puts "hold_slack_fast_ns = $hold(fast)"
puts "setup_slack_ns = [flowreport::worst [list $setup(slow) $setup(fast)]]"
puts "hold_slack_ns = [flowreport::worst [list $hold(slow) $hold(fast)]]"
puts "cell_count = $cell_count"
puts "area_um2 = $area_um2"
puts "active_power_mw = $active_power_mw"
puts "standby_power_mw = $standby_power_mw"
puts "cpu_s = [format %.1f $cpu]"
