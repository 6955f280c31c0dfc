package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl margins.tcl]

proc case {name} {
    return [file join $::here cases $name]
}
set root [file join $here ..]
set rows [margins::read_rows $root tests/cases/margins/config.toml]
proc row {name} {
    foreach row $::rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

# SPECIFICATION ROWS
test rows-order {the included file's rows come first, then the file's own} -body {
    lmap row $rows {dict get $row name}
} -result {range_low bandwidth before_trim locked seeds}

test rows-keys {each row keeps its limits, unit, corners and stretch} -body {
    list [row range_low] [dict get [row seeds] corners] [dict get [row before_trim] stretch] [dict get [row seeds] min]
} -result {{name range_low figure vco.f_low_ghz max 2.9 unit GHz about {Lowest output frequency (transistors, schematic)}} typical 1 10}

test rows-missing {a missing configuration fails} -body {
    margins::read_rows $root tests/cases/margins/nofile.toml
} -returnCodes error -match glob -result {no configuration *nofile.toml}

test rows-value {a value the reader cannot read fails with its line} -body {
    margins::toml_value {{a = 1}} {x line 3}
} -returnCodes error -result {x line 3: cannot read the value '{a = 1}'}

# MARGINS
test margin-max {a lone max gives the distance below it} -body {
    format %.3f [margins::margin [row range_low] 1.6311]
} -result 1.269

test margin-max-miss {a figure over a max gives a negative margin} -body {
    format %.3f [margins::margin [row range_low] 3.1]
} -result -0.200

test margin-both {a row with two limits takes the nearer side} -body {
    list [margins::margin [row bandwidth] 2.0] [margins::margin [row bandwidth] 5.5]
} -result {0.5 0.5}

test margin-none {a row with no limit has no margin} -body {
    margins::margin [row before_trim] 4.0
} -result {}

test margin-text {a figure that is no number fails} -body {
    margins::margin [row range_low] nan
} -returnCodes error -result {the figure 'nan' is not a number}

test limit-text {limits read as the sign-off table writes them} -body {
    lmap name {range_low bandwidth before_trim} {margins::limit_text [row $name]}
} -result {{at most 2.9} {at least 1.5, at most 6} {no limit}}

# FIGURES
set figures [margins::read_figures [case margins/spec]]

test figures-places {every run folder is a place} -body {
    lsort [dict keys $figures]
} -result {slow slow_cap_scale_0.85_res_scale_0.85_temp_-20.0_vdd_0.735 typical}

test figures-worst {of three printed values the one with the least margin stands} -body {
    margins::figure [row bandwidth] $figures typical
} -result 2.0

test figures-no-limit {of two values of a row with no limit the greater stands} -body {
    margins::figure [row before_trim] $figures typical
} -result 4.0

test figures-absent {a bench that printed no figure gives no figure} -body {
    list [margins::figure [row locked] $figures slow] [margins::cells [row locked] $figures slow]
} -result {{} {{no figure} {}}}

test figures-nan {a nan stands as the figure, with no margin} -body {
    margins::cells [row range_low] [margins::read_figures [case margins_nan/spec]] typical
} -result {{nan (not a number)} {}}

test figures-empty {a run folder with no bench logs fails} -body {
    margins::read_figures [case margins_empty/spec]
} -returnCodes error -match glob -result {no bench logs under *}

test figures-missing {a missing run folder fails} -body {
    margins::read_figures [case margins/none]
} -returnCodes error -match glob -result {no signoff run folder *}

# TABLES
test wires-table {a row held to one corner keeps to it, and a missing figure says so} -body {
    lrange [margins::wires_table [list [row range_low] [row seeds]] $figures $figures {typical slow}] 2 end
} -result {{| range_low | typical | at most 2.9 | GHz | 1.631 | 1.269 | 1.631 | 1.269 |} {| range_low | slow | at most 2.9 | GHz | no figure |  | no figure |  |} {| seeds | typical | at least 10 | % | 19.95 | 9.95 | 19.95 | 9.95 |}}

test crossing-table {the crossing's figure stands beside its process's sign-off corner} -body {
    set place slow_cap_scale_0.85_res_scale_0.85_temp_-20.0_vdd_0.735
    lassign [margins::crossing_label $place] corner label
    lindex [margins::crossing_table [list [row range_low]] $figures $figures [list [list typical $place $label]]] 2
} -result {| range_low | ss 0.735 V -20 C, R and C x0.85 | at most 2.9 | GHz | 1.631 | 1.269 | 3.1 | -0.2 |}

test figures-table {a figure no row judges stands as last printed, or as missing} -body {
    lrange [margins::figures_table {model.bandwidth_mhz loop.band} $figures $figures {typical slow}] 2 end
} -result {{| model.bandwidth_mhz | typical | 2.0 | 2.0 |} {| model.bandwidth_mhz | slow | no figure | no figure |} {| loop.band | typical | no figure | no figure |} {| loop.band | slow | 4 | 4 |}}

test rows-of {rows are kept by the bench that prints their figure} -body {
    lmap row [margins::rows_of $rows {model loop}] {dict get $row name}
} -result {bandwidth locked}

# CROSSING LABELS AND TIMES
test label-good {a crossing folder gives its corner and label} -body {
    margins::crossing_label fast_cap_scale_1.15_res_scale_1.15_temp_110.0_vdd_0.665
} -result {fast {ff 0.665 V 110 C, R and C x1.15}}

test label-bad {a sign-off corner's folder is no crossing} -body {
    margins::crossing_label typical
} -returnCodes error -result {'typical' is not the folder of a crossing run}

test times-good {the children's user and system times add up} -body {
    margins::children_cpu "0m0.010s 0m0.020s\n62m3.500s 1m1.250s\n"
} -result 3785

test times-short {a times output of one line fails} -body {
    margins::children_cpu "0m0.010s 0m0.020s"
} -returnCodes error -result {the times output has 1 lines, not 2}

test times-garbled {a times output with no duration fails} -body {
    margins::children_cpu "0m0.010s 0m0.020s\n62 m 1m1.250s"
} -returnCodes error -result {the times output holds '62', not a duration}

# RUN NAMES
# The script names each run by its clone-relative folder and commit, and a
# folder outside any clone fails.
proc margins_script {reference folder} {
    set script [file join $::root scripts margins.tcl]
    return [exec tclsh $script wires2x $reference $folder vco 2>@1]
}

test names-relative {runs are named by clone-relative folder and commit} -setup {
    set copy [file join $root build margins-names]
    file delete -force $copy
    file mkdir [file dirname $copy]
    file copy [case margins] $copy
    set channel [open [file join $copy commit.txt] w]
    puts $channel abc1234
    close $channel
} -body {
    set text [margins_script [file join $copy spec] $copy]
    list [string match "*sign-off run in build/margins-names/spec of a clone at commit abc1234.*" $text] \
        [string match "*[file normalize $root]*" [lindex [split $text \n] 5]]
} -cleanup {
    file delete -force $copy
} -result {1 0}

set outside [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
testConstraint outsideClone [catch {exec git -C $outside rev-parse --show-toplevel 2>/dev/null}]

test names-outside {a run folder in no clone fails} -setup {
    set copy [file join $outside margins-outside-[pid]]
    file delete -force $copy
    file copy [case margins] $copy
} -constraints outsideClone -body {
    margins_script [file join $copy spec] $copy
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {*is in no git clone*}

cleanupTests
