package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl flowreport.tcl]

# FIGURES
test flow-figure-known {signed figures on lines of their own} -body {
    set text "worst slack max 639.06\nsetup_slack_ns = -0.0123\nhold_slack_ns = 0.0073\ncell_count = 3911\n"
    list [flowreport::figure $text setup_slack_ns] [flowreport::figure $text hold_slack_ns] \
        [flowreport::figure $text cell_count]
} -result {-0.0123 0.0073 3911}

test flow-figure-bad {a missing, doubled or garbled figure fails} -body {
    list [catch {flowreport::figure "hold_slack_ns = 0.1\n" setup_slack_ns}] \
        [catch {flowreport::figure "setup_slack_ns = 0.1\nsetup_slack_ns = 0.2\n" setup_slack_ns}] \
        [catch {flowreport::figure "setup_slack_ns = nan\n" setup_slack_ns}] \
        [catch {flowreport::figure "setup_slack_ns = 0.1 ns\n" setup_slack_ns}]
} -result {1 1 1 1}

# LIBRARY LISTS
test flow-library-list {the print target's list, and none} -body {
    list [flowreport::library_list "make: entering\nWC_LIB_FILES: /a/x.lib.gz /a/y.lib\n" WC_LIB_FILES] \
        [catch {flowreport::library_list "WC_LIB_FILES: \n" WC_LIB_FILES}] \
        [catch {flowreport::library_list "BC_LIB_FILES: /a/z.lib\n" WC_LIB_FILES}]
} -result {{/a/x.lib.gz /a/y.lib} 1 1}

# ROUTING AND DRC
set route_log {[INFO DRT-0199]   Number of violations = 807.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
}
set drc_report "violation type: Short\n\tsrcs: net1 net2\nviolation type: Metal Spacing\n\tsrcs: net3\n"

test flow-route-known {the last router count and the last antenna check} -body {
    flowreport::route_violations $route_log $drc_report
} -result {route_drc 2 antenna_nets 1}

test flow-route-clean {no marker and no antenna net} -body {
    flowreport::route_violations "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO ANT-0002\] Found 0 net violations.\n" ""
} -result {route_drc 0 antenna_nets 0}

test flow-route-bad {a report that disagrees, or a log without counts, fails} -body {
    list [catch {flowreport::route_violations $route_log "violation type: Short\n"}] \
        [catch {flowreport::route_violations "\[INFO ANT-0002\] Found 0 net violations.\n" ""}] \
        [catch {flowreport::route_violations "\[INFO DRT-0199\]   Number of violations = 0.\n" ""}] \
        [catch {flowreport::route_violations "" ""}]
} -result {1 1 1 1}

# WORST OF THE CORNERS
test flow-worst-order {the lower slack in either order} -body {
    list [flowreport::worst {0.6391 -0.0020}] [flowreport::worst {-0.0020 0.6391}] \
        [flowreport::worst {0.0073 0.0111}] [flowreport::worst {0.0111 0.0073}]
} -result {-0.0020 -0.0020 0.0073 0.0073}

test flow-worst-empty {no value fails} -body {
    catch {flowreport::worst {}}
} -result 1

cleanupTests
