package require Tcl 8.6

namespace eval flowreport {}

proc flowreport::fail {message} {
    return -code error -level 2 $message
}

# The value printed as "name = number" on a line of its own, exactly once.
proc flowreport::figure {text name} {
    set found [regexp -all -line -inline "^$name = (-?\[0-9\]+(?:\\.\[0-9\]+)?)\$" $text]
    if {[llength $found] != 2} {
        fail "the output holds [expr {[llength $found] / 2}] lines '$name = number', not one"
    }
    return [lindex $found 1]
}

# The files of a list that the flow's print target gives as "NAME: files".
proc flowreport::library_list {text name} {
    if {![regexp -line "^$name: (.+)\$" $text -> files] || [llength $files] == 0} {
        fail "the flow gave no $name"
    }
    return $files
}

# ROUTING AND DRC
# The detailed router's last count, which must equal the markers of its DRC
# report, and the nets of the last antenna check in the route log.
proc flowreport::route_violations {route_log drc_report} {
    set counts [regexp -all -line -inline {DRT-0199\]\s+Number of violations = ([0-9]+)\.?$} $route_log]
    if {[llength $counts] == 0} {
        fail "the route log gives no count of the detailed router's violations"
    }
    set route_drc [lindex $counts end]
    set antennas [regexp -all -line -inline {ANT-0002\] Found ([0-9]+) net violations\.?$} $route_log]
    if {[llength $antennas] == 0} {
        fail "the route log gives no antenna check"
    }
    set markers [regexp -all -line {^\s*violation type:} $drc_report]
    if {$markers != $route_drc} {
        fail "the router counted $route_drc violations and its report lists $markers"
    }
    return [dict create route_drc $route_drc antenna_nets [lindex $antennas end]]
}

proc flowreport::worst {values} {
    if {[llength $values] == 0} {
        fail "no value to take the worst of"
    }
    return [tcl::mathfunc::min {*}$values]
}
