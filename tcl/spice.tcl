package require Tcl 8.6

namespace eval spice {
    variable wire_cap 0.15f
    variable mismatch_sigma 0.02    ;# threshold offset of one fin, V
}

# BENCH ENVIRONMENT
proc spice::env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return -code error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

proc spice::run_dir {} {
    set dir [spice::env_value SIGNOFF_DIR]
    file mkdir $dir
    return $dir
}

# Model, corner and cell lines that every deck of a bench starts with. The wire
# load is doubled for the wires2x reruns through GIGA_WIRE_SCALE.
proc spice::wire_scale {} {
    set scale 1
    if {[info exists ::env(GIGA_WIRE_SCALE)] && $::env(GIGA_WIRE_SCALE) ne ""} {
        set scale $::env(GIGA_WIRE_SCALE)
        if {![string is double -strict $scale] || $scale <= 0} {
            return -code error "GIGA_WIRE_SCALE must be a positive number, not '$scale'"
        }
    }
    return $scale
}

proc spice::preamble {} {
    variable wire_cap
    set lines {}
    lappend lines ".include [spice::env_value SIGNOFF_HEADER]"
    lappend lines ".param wire_cap=[spice::wire_scale]*$wire_cap"
    lappend lines ".include [spice::env_value SIGNOFF_NETLIST]"
    return [join $lines \n]
}

# MISMATCH
# The kit's models carry no mismatch, so a seeded bench writes its own copy of
# the header and the cell netlist: the header with its seed line replaced, and
# a delvtrand of 20 mV/sqrt(nfin) drawn by agauss on every FinFET. ngspice keeps
# the first seed option of a deck, so the header's own line must go, not be
# followed by a second one.
proc spice::mismatch_header {text seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        return -code error "a mismatch seed must be a positive integer, not '$seed'"
    }
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.options?\s+seed\s*=} $line]} {
            incr found
            continue
        }
        lappend lines $line
    }
    if {$found != 1} {
        return -code error "the header holds $found seed lines, not one"
    }
    lappend lines ".option seed=$seed"
    return [join $lines \n]
}

proc spice::mismatch_netlist {text} {
    variable mismatch_sigma
    set lines {}
    set devices 0
    foreach line [split [regsub -all {\n\+\s*} $text " "] \n] {
        if {[regexp -nocase {^\s*n\S*\s} $line]} {
            if {[regexp -nocase {\mdelvtrand\s*=} $line]} {
                return -code error "a device already carries delvtrand: $line"
            }
            if {![regexp -nocase {\mnfin\s*=\s*([0-9]+)\M} $line -> fins] || $fins < 1} {
                return -code error "a FinFET without a fin count: $line"
            }
            set sigma [format %.6g [expr {$mismatch_sigma / sqrt($fins)}]]
            append line " delvtrand=\{agauss(0,$sigma,1)\}"
            incr devices
        }
        lappend lines $line
    }
    if {$devices == 0} {
        return -code error "the netlist holds no FinFET"
    }
    return [join $lines \n]
}

# Preamble of a seeded run: the same lines as spice::preamble, with the header
# and netlist copies of spice::mismatch_* written into the run's folder.
proc spice::seeded_preamble {seed folder} {
    variable wire_cap
    file mkdir $folder
    set header [file join $folder header_seed$seed.spice]
    set netlist [file join $folder cells_seed$seed.spice]
    spice::write_file $header [spice::mismatch_header [spice::read_file [spice::env_value SIGNOFF_HEADER]] $seed]
    spice::write_file $netlist [spice::mismatch_netlist [spice::read_file [spice::env_value SIGNOFF_NETLIST]]]
    set lines {}
    lappend lines ".include $header"
    lappend lines ".param wire_cap=[spice::wire_scale]*$wire_cap"
    lappend lines ".include $netlist"
    return [join $lines \n]
}

proc spice::corner {} {
    return [spice::env_value SIGNOFF_CORNER]
}

proc spice::vdd {} {
    return [spice::env_value SIGNOFF_VDD]
}

# RUNNING NGSPICE
proc spice::write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc spice::read_file {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# CI runs every bench at once on eight cores. The loop bench's two chains are
# its critical path, so the block benches set GIGA_NICE to give way to them.
proc spice::nice_level {} {
    set level 0
    if {[info exists ::env(GIGA_NICE)] && $::env(GIGA_NICE) ne ""} {
        set level $::env(GIGA_NICE)
        if {![string is integer -strict $level] || $level < 0 || $level > 19} {
            return -code error "GIGA_NICE must be an integer from 0 to 19, not '$level'"
        }
    }
    return $level
}

# Starts a deck in batch mode in its own ngspice process and returns a job
# for spice::finish. The process runs while the caller goes on.
proc spice::launch {deck} {
    set log [file rootname $deck].log
    set status [file rootname $deck].status
    set timing [file rootname $deck].time
    file delete -force $status $timing
    set script "cd [list [file dirname $deck]] && TIMEFORMAT='cpu %U %S';\
        { time nice -n [spice::nice_level] ngspice -b [list [file tail $deck]] > [list $log] 2>&1; } 2> [list $timing];\
        echo \$? > [list $status]"
    exec bash -c $script &
    return [dict create deck $deck log $log status $status timing $timing]
}

# Waits for a job of spice::launch and returns a dict with the log text, the
# accepted time points, the Newton iterations and the CPU seconds. Any error
# line fails the run, because an aborted ngspice run can still exit 0.
proc spice::finish {job} {
    set status [dict get $job status]
    while {![file exists $status] || [file size $status] == 0} {
        after 500
    }
    return [spice::result [dict get $job deck] [dict get $job log] \
                [string trim [spice::read_file $status]] [spice::read_file [dict get $job timing]]]
}

# At most GIGA_JOBS ngspice processes of one bench run at once (default 8),
# so a designer can run a seeded bench beside other work.
proc spice::job_limit {} {
    set limit 8
    if {[info exists ::env(GIGA_JOBS)] && $::env(GIGA_JOBS) ne ""} {
        set limit $::env(GIGA_JOBS)
        if {![string is integer -strict $limit] || $limit < 1} {
            return -code error "GIGA_JOBS must be a positive integer, not '$limit'"
        }
    }
    return $limit
}

# Runs decks side by side, at most spice::job_limit at once, and returns their
# results in the same order.
proc spice::run_all {decks} {
    set limit [spice::job_limit]
    set results {}
    for {set first 0} {$first < [llength $decks]} {incr first $limit} {
        set jobs [lmap deck [lrange $decks $first [expr {$first + $limit - 1}]] {spice::launch $deck}]
        lappend results {*}[lmap job $jobs {spice::finish $job}]
    }
    return $results
}

proc spice::run {deck} {
    return [lindex [spice::run_all [list $deck]] 0]
}

proc spice::result {deck log status timing} {
    set text ""
    if {[file exists $log]} {
        set text [spice::read_file $log]
    }
    if {![regexp {cpu ([0-9.]+) ([0-9.]+)} $timing -> user system]} {
        return -code error "ngspice gave no timing for $deck: $timing"
    }
    if {$status ne "0"} {
        return -code error "ngspice failed on $deck (see $log)"
    }
    foreach pattern {
        {\merror\M}
        {timestep too small}
        {simulation\(s\) aborted}
        {doanalyses}
        {cannot find}
        {unknown subckt}
        {could not find}
    } {
        foreach line [split $text \n] {
            if {[regexp -nocase $pattern $line]} {
                return -code error "ngspice reported '[string trim $line]' in $log"
            }
        }
    }
    set points 0
    set iterations 0
    regexp {Transient timepoints\s*=\s*([0-9]+)} $text -> points
    regexp {Transient iterations\s*=\s*([0-9]+)} $text -> iterations
    return [dict create log $text points $points iterations $iterations cpu [expr {$user + $system}]]
}

# The control lines that make ngspice print the statistics that spice::run reads.
proc spice::statistics_lines {} {
    return "rusage traniter\nrusage tranpoints"
}

# WAVEFORM TABLES
# Reads a file written by wrdata with wr_singlescale and wr_vecnames set: one
# header line of names, then rows of numbers. Returns a dict of name -> list.
proc spice::read_table {path} {
    if {![file exists $path]} {
        return -code error "no table $path"
    }
    set f [open $path]
    set header [gets $f]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} {
        close $f
        return -code error "$path has no header of vector names"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            close $f
            return -code error "$path has no header: its first line holds numbers, not vector names"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        close $f
        return -code error "$path names a vector twice"
    }
    set columns [lrepeat [llength $names] {}]
    set row 1
    while {[gets $f line] >= 0} {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            close $f
            return -code error "$path line $row has [llength $fields] fields, not [llength $names]"
        }
        set index 0
        foreach value $fields {
            if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
                close $f
                return -code error "$path line $row: '$value' is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    close $f
    if {[llength [lindex $columns 0]] == 0} {
        return -code error "$path holds no rows"
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc spice::column {table name} {
    if {![dict exists $table $name]} {
        return -code error "the table has no vector '$name' (it has [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# OPERATING POINTS
# Reads the node voltages that "print all > FILE" writes after an op: one
# "name = value" line for each vector. Branch currents and the internal nodes
# of devices carry a '#' in their names and are left out.
proc spice::read_operating_point {path} {
    if {![file exists $path]} {
        return -code error "no operating point $path"
    }
    set nodes [dict create]
    set row 0
    foreach line [split [spice::read_file $path] \n] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]
            || ![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
            return -code error "$path line $row is not a name and a number: '$line'"
        }
        if {[string first # $name] >= 0} {
            continue
        }
        if {[dict exists $nodes $name]} {
            return -code error "$path names node $name twice"
        }
        dict set nodes $name $value
    }
    if {[dict size $nodes] == 0} {
        return -code error "$path holds no node voltages"
    }
    return $nodes
}

# A starting guess for the next op, eight nodes to a line.
proc spice::nodeset_lines {nodes} {
    set lines {}
    set line {}
    dict for {name value} $nodes {
        lappend line "v($name)=$value"
        if {[llength $line] == 8} {
            lappend lines ".nodeset [join $line]"
            set line {}
        }
    }
    if {[llength $line] > 0} {
        lappend lines ".nodeset [join $line]"
    }
    return [join $lines \n]
}

# FIGURES
proc spice::figure {name value} {
    if {![string is double -strict $value]} {
        return -code error "figure $name is not a number: '$value'"
    }
    puts "$name = $value"
}
