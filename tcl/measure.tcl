package require Tcl 8.6

namespace eval measure {}

# INPUT CHECKS
proc measure::fail {message} {
    return -code error -level 2 $message
}

# NaN and Inf pass [string is double], so every number is also tried in expr.
proc measure::check_numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            fail "$what holds '$value', which is not a finite number"
        }
    }
}

proc measure::check_count {values minimum what} {
    if {[llength $values] < $minimum} {fail "$what has [llength $values] values, fewer than $minimum"}
}

proc measure::check_increasing {times what} {
    check_numbers $times $what
    foreach previous [lrange $times 0 end-1] t [lrange $times 1 end] {
        if {$t <= $previous} {fail "$what does not increase at $t"}
    }
}

proc measure::check_waveform {times values} {
    if {[llength $times] != [llength $values]} {fail "[llength $times] times but [llength $values] values"}
    check_count $times 2 "waveform"
    check_increasing $times "time"
    check_numbers $values "waveform"
}

# SMALL HELPERS
proc measure::mean {values} {
    check_count $values 1 "mean input"
    check_numbers $values "mean input"
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc measure::peak_to_peak {values} {
    check_count $values 1 "peak-to-peak input"
    check_numbers $values "peak-to-peak input"
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

proc measure::worst_abs {values} {
    check_count $values 1 "worst_abs input"
    check_numbers $values "worst_abs input"
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {set worst $value}
    }
    return $worst
}

# EDGES
# A falling edge is found as a rising edge of the negated waveform.
proc measure::edges {times values level direction {hysteresis 0}} {
    check_waveform $times $values
    check_numbers [list $level $hysteresis] "level and hysteresis"
    if {$hysteresis < 0} {fail "hysteresis must not be negative"}
    switch -- $direction {
        rise {set sign 1.0}
        fall {set sign -1.0}
        default {fail "direction must be rise or fall, not '$direction'"}
    }

    set level [expr {$sign * $level}]
    set previous_time [lindex $times 0]
    set previous [expr {$sign * [lindex $values 0]}]
    set armed [expr {$previous < $level - $hysteresis}]
    set crossings {}
    foreach t [lrange $times 1 end] value [lrange $values 1 end] {
        set value [expr {$sign * $value}]
        if {$armed && $previous < $level && $value >= $level} {
            lappend crossings [expr {$previous_time + ($level - $previous) * ($t - $previous_time) / ($value - $previous)}]
            set armed 0
        }
        if {$value < $level - $hysteresis} {set armed 1}
        set previous_time $t
        set previous $value
    }
    return $crossings
}

proc measure::sample_levels {times values at_times threshold} {
    check_waveform $times $values
    check_numbers [concat $at_times [list $threshold]] "sample times and threshold"
    set levels {}
    foreach t $at_times {
        set i [lsearch -sorted -real -bisect $times $t]
        if {$i < 0 || $t > [lindex $times end]} {fail "sample time $t lies outside the waveform"}
        set i [expr {min($i, [llength $times] - 2)}]
        lassign [lrange $times $i $i+1] t0 t1
        lassign [lrange $values $i $i+1] v0 v1
        lappend levels [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) > $threshold}]
    }
    return $levels
}

# FREQUENCY AND DUTY
proc measure::frequency {edges} {
    check_count $edges 2 "edge list"
    check_increasing $edges "edge list"
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

proc measure::duty {rising falling} {
    check_count $rising 2 "rising edges"
    check_increasing $rising "rising edges"
    check_increasing $falling "falling edges"
    if {[llength $falling] > 0 && [lindex $falling 0] < [lindex $rising 0]} {
        set falling [lrange $falling 1 end]
    }
    set ratios {}
    foreach start [lrange $rising 0 end-1] next [lrange $rising 1 end] {
        set falling [lassign $falling fall]
        if {$fall eq {} || $fall <= $start || $fall >= $next} {
            fail "rising and falling edges do not alternate after $start"
        }
        lappend ratios [expr {100.0 * ($fall - $start) / ($next - $start)}]
    }
    if {[llength $falling] > 1 || ([llength $falling] == 1 && [lindex $falling 0] <= [lindex $rising end])} {
        fail "rising and falling edges do not alternate at the end"
    }
    return [mean $ratios]
}

# PHASE ERROR
proc measure::phase_errors {ref_edges fb_edges} {
    check_count $ref_edges 2 "ref edges"
    check_count $fb_edges 1 "fb edges"
    check_increasing $ref_edges "ref edges"
    check_increasing $fb_edges "fb edges"
    set half_period [expr {0.5 * ([lindex $ref_edges end] - [lindex $ref_edges 0]) / ([llength $ref_edges] - 1)}]
    set first [expr {[lindex $fb_edges 0] - $half_period}]
    set last [expr {[lindex $fb_edges end] + $half_period}]

    set pairs {}
    set j 0
    foreach ref $ref_edges {
        if {$ref < $first || $ref > $last} continue
        while {$j + 1 < [llength $fb_edges]
               && abs([lindex $fb_edges $j+1] - $ref) <= abs([lindex $fb_edges $j] - $ref)} {
            incr j
        }
        set offset [expr {[lindex $fb_edges $j] - $ref}]
        if {abs($offset) > $half_period} {fail "no fb edge within half a ref period of $ref (cycle slip)"}
        lappend pairs [list $ref $offset]
    }
    check_count $pairs 1 "phase error list"
    return $pairs
}

proc measure::error_values {phase_error_pairs} {
    foreach pair $phase_error_pairs {
        if {[llength $pair] != 2} {fail "'$pair' is not a pair of ref time and phase error"}
    }
    return [lmap pair $phase_error_pairs {lindex $pair 1}]
}

proc measure::static_phase_error {phase_error_pairs} {
    return [mean [error_values $phase_error_pairs]]
}

# JITTER
# The period is passed in and no trend is removed, because a settling tail or a
# wrong period must show in full.
proc measure::tie {edges period} {
    check_count $edges 2 "edge list"
    check_increasing $edges "edge list"
    check_numbers [list $period] "period"
    if {$period <= 0} {fail "period must be positive"}
    set t0 [lindex $edges 0]
    set residuals {}
    set previous -1
    foreach t $edges {
        set index [expr {round(($t - $t0) / $period)}]
        if {$index == $previous} {fail "two edges fall in the ideal cycle $index"}
        lappend residuals [expr {$t - $t0 - $index * $period}]
        set previous $index
    }
    set offset [mean $residuals]
    return [lmap residual $residuals {expr {$residual - $offset}}]
}

proc measure::dj_pp {edges period} {
    return [peak_to_peak [tie $edges $period]]
}

# DAC CODE AND LOCK
proc measure::code_from_lines {levels} {
    if {[llength $levels] != 17} {fail "expected 17 code lines, got [llength $levels]"}
    if {[lsearch -not -regexp $levels {^[01]$}] >= 0} {fail "code lines must be 0 or 1: $levels"}
    lassign [list [join [lrange $levels 0 3] {}] [join [lrange $levels 4 11] {}]] rows columns
    if {![regexp {^1+0*$} $rows] || ![regexp {^1*0+$} $columns]} {
        fail "rows or columns are not a thermometer code with row0 = 1 and col7 = 0: $levels"
    }
    set unary [expr {8 * ([string length [string trimright $rows 0]] - 1) + [string length [string trimright $columns 0]]}]
    set code [expr {32 * $unary}]
    foreach level [lrange $levels 12 16] weight {1 2 4 8 16} {
        incr code [expr {$level * $weight}]
    }
    return $code
}

proc measure::locked {phase_error_pairs codes window error_limit code_limit} {
    if {![string is integer -strict $window] || $window < 1} {fail "window must be a positive integer, not '$window'"}
    set errors [error_values $phase_error_pairs]
    check_count $errors $window "phase error list"
    check_count $codes $window "code list"
    set errors [lrange $errors end-[expr {$window - 1}] end]
    set codes [lrange $codes end-[expr {$window - 1}] end]
    check_numbers [concat $errors $codes [list $error_limit $code_limit]] "lock input"

    set sorted [lsort -real $codes]
    set median [expr {0.5 * ([lindex $sorted [expr {($window - 1) / 2}]] + [lindex $sorted [expr {$window / 2}]])}]
    foreach phase_error $errors code $codes {
        if {abs($phase_error) > $error_limit || abs($code - $median) > $code_limit} {return 0}
    }
    return 1
}
