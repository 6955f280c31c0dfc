package require Tcl 8.6

# Margin tables of the wires2x and crossing reruns: the specification's rows
# read from the sign-off configuration, the figures read from the values.csv
# of signoff runs, and the margin of each figure to its limit.
namespace eval margins {}

# SPECIFICATION ROWS
# Reads the [[spec]] tables of a sign-off configuration and of the files that
# it includes, in the order they stand. Only the keys the tables print are
# kept: name, figure, min, max, unit, about, corners and stretch. Values are
# single-line TOML strings, numbers, booleans or arrays of strings.
proc margins::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> string]} {
        return [subst -nocommands -novariables $string]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            if {[string trim $item] eq ""} continue
            lappend items [margins::toml_value $item $where]
        }
        return $items
    }
    return -code error "$where: cannot read the value '$text'"
}

proc margins::read_rows {root path} {
    set file [file join $root $path]
    if {![file readable $file]} {
        return -code error "no configuration $file"
    }
    set f [open $file]
    set lines [split [read $f] \n]
    close $f
    set rows {}
    set table ""
    set row {}
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        # A comment starts at a # outside a string; the rows' strings hold none.
        set line [string trim [regsub {^([^"#]*("[^"]*"[^"#]*)*)#.*$} $line {\1}]]
        if {$line eq ""} continue
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> name]} {
            if {$table eq "spec"} {
                lappend rows $row
            }
            set table $name
            set row {}
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            continue    ;# the continued lines of another table's multi-line arrays
        }
        if {$table eq "" && $key eq "include"} {
            lappend rows {*}[margins::read_rows $root [margins::toml_value $value $where]]
        } elseif {$table eq "spec" && $key in {name figure min max unit about corners stretch}} {
            dict set row $key [margins::toml_value $value $where]
        }
    }
    if {$table eq "spec"} {
        lappend rows $row
    }
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            return -code error "$path: a spec row without a name or a figure: $row"
        }
    }
    return $rows
}

# Words for a row's limit, as the sign-off table writes them.
proc margins::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    if {[llength $parts] == 0} {
        return "no limit"
    }
    return [join $parts ", "]
}

# Distance of a figure inside its limit, in the row's unit: negative when it
# misses, the nearer side for a row with both limits, and "" for a row with
# no limit.
proc margins::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc margins::margin {row value} {
    if {![margins::is_number $value]} {
        return -code error "the figure '$value' is not a number"
    }
    set distances {}
    if {[dict exists $row min]} {
        lappend distances [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend distances [expr {[dict get $row max] - $value}]
    }
    if {[llength $distances] == 0} {
        return ""
    }
    return [tcl::mathfunc::min {*}$distances]
}

# FIGURES
# The figures that the benches of a signoff run printed, read from each run's
# command.log under SPEC/BENCH/PLACE, where PLACE is a corner or a corner with
# its --at settings. values.csv is not read, because it leaves out every
# corner of a row when one corner gave no figure. Returns a dict from place to
# a dict from BENCH.NAME to the list of values printed under it.
proc margins::read_figures {spec} {
    if {![file isdirectory $spec]} {
        return -code error "no signoff run folder $spec"
    }
    set figures [dict create]
    foreach log [lsort [glob -nocomplain -directory $spec */*/command.log]] {
        set place [file tail [file dirname $log]]
        set bench [file tail [file dirname [file dirname $log]]]
        if {![dict exists $figures $place]} {
            dict set figures $place [dict create]
        }
        set f [open $log]
        while {[gets $f line] >= 0} {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
                set values {}
                if {[dict exists $figures $place $bench.$name]} {
                    set values [dict get $figures $place $bench.$name]
                }
                dict set figures $place $bench.$name [linsert $values end $value]
            }
        }
        close $f
    }
    if {[dict size $figures] == 0} {
        return -code error "no bench logs under $spec"
    }
    return $figures
}

# A row's figure at a place: of the values printed under its name, the one
# with the least margin, or the greatest for a row with no limit; a value that
# is no number, such as nan, before all; "" when the bench printed none there.
proc margins::figure {row figures place} {
    set name [dict get $row figure]
    if {![dict exists $figures $place $name]} {
        return ""
    }
    set worst ""
    set worst_key ""
    foreach value [dict get $figures $place $name] {
        if {![margins::is_number $value]} {
            return $value
        }
        set key [margins::margin $row $value]
        if {$key eq ""} {
            set key [expr {-$value}]
        }
        if {$worst_key eq "" || $key < $worst_key} {
            set worst $value
            set worst_key $key
        }
    }
    return $worst
}

proc margins::format_number {value} {
    if {$value eq ""} {
        return ""
    }
    return [format %.4g $value]
}

# The row's figure and margin at a place, or "no figure" and "".
proc margins::cells {row figures place} {
    set value [margins::figure $row $figures $place]
    if {$value eq ""} {
        return [list "no figure" ""]
    }
    if {![margins::is_number $value]} {
        return [list "$value (not a number)" ""]
    }
    return [list [margins::format_number $value] [margins::format_number [margins::margin $row $value]]]
}

# TABLES
# One line a row and corner: the figure and margin in the reference run and in
# the rerun. Rows held to fewer corners keep to those.
proc margins::wires_table {rows reference rerun corners} {
    set lines [list "| Row | Corner | Limit | Unit | 1x wires | Margin | 2x wires | Margin |" \
                   "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set row_corners $corners
        if {[dict exists $row corners]} {
            set row_corners [lmap corner $corners {
                if {$corner ni [dict get $row corners]} continue
                set corner
            }]
        }
        foreach corner $row_corners {
            set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
            lappend lines "| [dict get $row name] | $corner | [margins::limit_text $row] | $unit |\
                [join [margins::cells $row $reference $corner] { | }] |\
                [join [margins::cells $row $rerun $corner] { | }] |"
        }
    }
    return $lines
}

# One line a row and crossing: the figure and margin at the sign-off corner of
# the crossing's process and at the crossing. places is a list of triples:
# the sign-off corner, the crossing's run folder and its label.
proc margins::crossing_table {rows reference crossings places} {
    set lines [list "| Row | Crossing | Limit | Unit | Sign-off corner | Margin | Crossing | Margin |" \
                   "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        foreach triple $places {
            lassign $triple corner place label
            if {[dict exists $row corners] && $corner ni [dict get $row corners]} continue
            set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
            lappend lines "| [dict get $row name] | $label | [margins::limit_text $row] | $unit |\
                [join [margins::cells $row $reference $corner] { | }] |\
                [join [margins::cells $row $crossings $place] { | }] |"
        }
    }
    return $lines
}

# One line a figure and corner for figures that no row judges: the value in
# the reference run and in the rerun, the last value printed.
proc margins::figures_table {names reference rerun corners} {
    set lines [list "| Figure | Corner | 1x wires | 2x wires |" "|---|---|---|---|"]
    foreach name $names {
        foreach corner $corners {
            set cells {}
            foreach figures [list $reference $rerun] {
                if {[dict exists $figures $corner $name]} {
                    lappend cells [lindex [dict get $figures $corner $name] end]
                } else {
                    lappend cells "no figure"
                }
            }
            lappend lines "| $name | $corner | [join $cells { | }] |"
        }
    }
    return $lines
}

# Rows whose figure a bench of the list prints.
proc margins::rows_of {rows benches} {
    return [lmap row $rows {
        if {[lindex [split [dict get $row figure] .] 0] ni $benches} continue
        set row
    }]
}

# A crossing's run folder, as signoff sim names it with --at, such as
# slow_cap_scale_0.85_res_scale_0.85_temp_-20.0_vdd_0.735: returns the
# sign-off corner and a label such as "ss 0.735 V -20 C, R and C x0.85".
proc margins::crossing_label {place} {
    set number {-?[0-9]+(?:\.[0-9]+)?}
    if {![regexp "^(typical|slow|fast)_cap_scale_($number)_res_scale_($number)_temp_($number)_vdd_($number)\$" \
              $place -> corner cap res temp vdd]} {
        return -code error "'$place' is not the folder of a crossing run"
    }
    set process [dict get {typical tt slow ss fast ff} $corner]
    if {$cap == $res} {
        set passives "R and C x$res"
    } else {
        set passives "R x$res, C x$cap"
    }
    return [list $corner "$process [format %g $vdd] V [format %g $temp] C, $passives"]
}

proc margins::read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The children's CPU seconds, user and system, from the output of the shell's
# times builtin: two lines of two durations such as 1m2.500s (dash and bash
# both write that form), the second line for the shell's children.
proc margins::children_cpu {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2} {
        return -code error "the times output has [llength $lines] lines, not 2"
    }
    set total 0.0
    foreach duration [regexp -all -inline {\S+} [lindex $lines 1]] {
        if {![regexp {^([0-9]+)m([0-9]+(?:\.[0-9]+)?)s$} $duration -> minutes seconds]} {
            return -code error "the times output holds '$duration', not a duration"
        }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return [format %.0f $total]
}
