package require Tcl 8.6

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

source [file join $logic::root scripts pump_table.tcl]

# Runs a command in bash with its output in a file, and returns its output,
# exit status and CPU seconds, children included.
proc logic::timed {dir name command} {
    set log [file join $dir $name.log]
    set timing [file join $dir $name.time]
    file delete -force $log $timing
    set script "TIMEFORMAT='cpu %U %S'; { time $command > [list $log] 2>&1; } 2> [list $timing]"
    set status [catch {exec bash -c $script} message options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    set output [expr {[file exists $log] ? [logic::contents $log] : ""}]
    set cpu 0.0
    if {[file exists $timing] && [regexp {cpu ([0-9.]+) ([0-9.]+)} [logic::contents $timing] -> user system]} {
        set cpu [expr {$user + $system}]
    }
    return [dict create output $output status $code cpu $cpu]
}

proc logic::contents {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The flat copy of the pump table that Icarus builds include.
proc logic::flat_table {dir} {
    variable root
    set text [logic::contents [file join $root rtl pump_table.svh]]
    file mkdir $dir
    set f [open [file join $dir pump_table_flat.svh] w]
    puts -nonewline $f [pump_table_flat [pump_table_values $text]]
    close $f
    return $dir
}

proc logic::rtl_sources {{wrapper 0}} {
    variable root
    return [lsort [lmap file [glob -directory [file join $root rtl] *.sv] {
        if {!$wrapper && [file tail $file] eq "cosim_wrapper.sv"} continue
        set file
    }]]
}

# Compiles a testbench with the RTL and runs it with its plusargs. Returns the
# run's result, or raises an error when either step fails.
proc logic::icarus {dir testbench top {plusargs {}} {wrapper 0}} {
    variable root
    set include [logic::flat_table [file join $dir rtl]]
    set image [file join $dir $top.vvp]
    # The testbench goes first so that the RTL inherits its timescale.
    set sources [concat [list [file join $root tests logic $testbench]] [logic::rtl_sources $wrapper]]
    set compile [logic::timed $dir $top.compile \
                     "iverilog -g2012 -I [list [file join $root rtl]] -I [list $include] -o [list $image] -s $top [join [lmap s $sources {list $s}]]"]
    if {[dict get $compile status] != 0} {
        return -code error "iverilog failed on $testbench:\n[dict get $compile output]"
    }
    set run [logic::timed $dir $top "vvp -n [list $image] [join $plusargs]"]
    if {[dict get $run status] != 0} {
        return -code error "vvp failed on $testbench:\n[dict get $run output]"
    }
    dict set run cpu [expr {[dict get $run cpu] + [dict get $compile cpu]}]
    return $run
}

# The value printed as "name = N" on a line of its own, exactly once.
proc logic::figure {output name} {
    set found [regexp -all -line -inline "^$name = (\[0-9\]+)\$" $output]
    if {[llength $found] != 2} {
        return -code error "the output holds [expr {[llength $found] / 2}] lines '$name = N', not one"
    }
    return [lindex $found 1]
}
