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

# SAMPLES AND WINDOWS
# Index of the sample at or before t, checked on the two samples around it only,
# so that many look-ups in a long table stay cheap.
proc measure::bracket {times t} {
    check_count $times 2 "waveform"
    check_numbers [list $t] "time"
    if {[catch {lsearch -sorted -real -bisect $times $t} i]} {fail "time list is not numeric: $i"}
    if {$i == [llength $times] - 1 && $t == [lindex $times end]} {incr i -1}
    if {$i < 0 || $i >= [llength $times] - 1} {fail "time $t lies outside the waveform"}
    lassign [lrange $times $i $i+1] t0 t1
    check_numbers [list $t0 $t1] "time"
    if {$t0 >= $t1 || $t < $t0 || $t > $t1} {fail "time does not increase near $t"}
    return $i
}

proc measure::value_at {times values t} {
    if {[llength $times] != [llength $values]} {fail "[llength $times] times but [llength $values] values"}
    set i [bracket $times $t]
    lassign [lrange $times $i $i+1] t0 t1
    lassign [lrange $values $i $i+1] v0 v1
    check_numbers [list $v0 $v1] "waveform"
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
}

proc measure::check_window {from to} {
    check_numbers [list $from $to] "window bounds"
    if {$from >= $to} {fail "window from $from to $to is empty"}
}

proc measure::window {times values from to} {
    check_waveform $times $values
    check_window $from $to
    set window_times {}
    set window_values {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend window_times $t
            lappend window_values $v
        }
    }
    check_count $window_times 2 "window from $from to $to"
    return [list $window_times $window_values]
}

proc measure::full_swing {values low high} {
    check_count $values 1 "swing input"
    check_numbers [concat $values [list $low $high]] "swing input"
    return [expr {[tcl::mathfunc::min {*}$values] < $low && [tcl::mathfunc::max {*}$values] > $high}]
}

# WINDOW MEANS
# Trapezoidal mean over the sample intervals that lie wholly inside the window,
# divided by the time they cover. Coverage is the least share of the window
# those intervals must span.
proc measure::window_mean {times values from to {coverage 0}} {
    check_waveform $times $values
    check_window $from $to
    check_numbers [list $coverage] "coverage"
    if {$coverage < 0 || $coverage > 1} {fail "coverage must lie between 0 and 1, not $coverage"}
    set sum 0.0
    set span 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t0 < $from || $t1 > $to} {continue}
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set span [expr {$span + $t1 - $t0}]
    }
    if {$span <= 0 || $span < $coverage * ($to - $from)} {
        fail "too few samples between $from and $to"
    }
    return [expr {$sum / $span}]
}

proc measure::running_integral {times values} {
    check_waveform $times $values
    set sum 0.0
    set result [list 0.0]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        lappend result $sum
    }
    return $result
}

# Exact mean between two times, with the running integral interpolated at both.
proc measure::average_between {times values from to} {
    check_window $from $to
    set running [running_integral $times $values]
    return [expr {([value_at $times $running $to] - [value_at $times $running $from]) / ($to - $from)}]
}

# Peak-to-peak of the running charge, summed from the sample at or before from
# over every interval that starts before to.
proc measure::charge_swing {times current from to} {
    if {[llength $times] != [llength $current]} {fail "[llength $times] times but [llength $current] values"}
    check_window $from $to
    set first [bracket $times $from]
    set last [expr {min([bracket $times $to] + 1, [llength $times] - 1)}]
    set times [lrange $times $first $last]
    set current [lrange $current $first $last]
    check_waveform $times $current

    set charge 0.0
    set low 0.0
    set high 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $current 0 end-1] i1 [lrange $current 1 end] {
        if {$t0 >= $to} {break}
        set charge [expr {$charge + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
        set low [expr {min($low, $charge)}]
        set high [expr {max($high, $charge)}]
    }
    return [expr {$high - $low}]
}

# CROSSINGS AND COUNTS
# First crossing of level between from and to, with no hysteresis, or an empty
# string when there is none. Only the samples in the window are checked.
proc measure::first_crossing {times values level direction from to} {
    if {[llength $times] != [llength $values]} {fail "[llength $times] times but [llength $values] values"}
    check_numbers [list $level] "level"
    check_window $from $to
    if {$direction ni {rise fall}} {fail "direction must be rise or fall, not '$direction'"}
    set first [bracket $times $from]
    if {[catch {lsearch -sorted -real -bisect $times $to} last]} {fail "time list is not numeric: $last"}
    if {$last <= $first} {return ""}
    set times [lrange $times $first $last]
    set values [lrange $values $first $last]
    check_waveform $times $values

    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach t [lrange $times 1 end] value [lrange $values 1 end] {
        if {($direction eq "rise" && $previous < $level && $value >= $level) ||
            ($direction eq "fall" && $previous > $level && $value <= $level)} {
            return [expr {$previous_time + ($level - $previous) * ($t - $previous_time) / double($value - $previous)}]
        }
        set previous_time $t
        set previous $value
    }
    return ""
}

proc measure::count_between {edges from to} {
    check_numbers $edges "edge list"
    check_window $from $to
    set count 0
    foreach t $edges {
        if {$t > $from && $t < $to} {incr count}
    }
    return $count
}

# Input edges after each output edge up to and including the next, which holds
# for any fixed delay through a divider.
proc measure::edge_counts {input_edges output_edges} {
    check_count $input_edges 2 "input edges"
    check_count $output_edges 2 "output edges"
    check_increasing $input_edges "input edges"
    check_increasing $output_edges "output edges"
    set counts {}
    foreach a [lrange $output_edges 0 end-1] b [lrange $output_edges 1 end] {
        set count 0
        foreach t $input_edges {
            if {$t > $a && $t <= $b} {incr count}
        }
        lappend counts $count
    }
    return $counts
}

proc measure::division_ratio {input_edges output_edges} {
    set counts [edge_counts $input_edges $output_edges]
    check_count $counts 2 "output period list"
    return [mean $counts]
}

proc measure::worst_transition {times values low high direction hysteresis} {
    check_numbers [list $low $high] "transition levels"
    if {$low >= $high} {fail "low level $low is not below high level $high"}
    switch -- $direction {
        rise {
            set starts [edges $times $values $low rise $hysteresis]
            set ends [edges $times $values $high rise $hysteresis]
        }
        fall {
            set starts [edges $times $values $high fall $hysteresis]
            set ends [edges $times $values $low fall $hysteresis]
        }
        default {fail "direction must be rise or fall, not '$direction'"}
    }
    set worst 0.0
    foreach start $starts {
        set index [lsearch -sorted -real -bisect $ends $start]
        set end [lindex $ends [expr {$index + 1}]]
        if {$end eq ""} {continue}
        set worst [expr {max($worst, $end - $start)}]
    }
    if {$worst == 0.0} {fail "the waveform shows no complete $direction transition"}
    return $worst
}

proc measure::duty_between {times values level from to} {
    check_window $from $to
    set rising [lmap t [edges $times $values $level rise] {expr {$t >= $from && $t <= $to ? $t : [continue]}}]
    if {[llength $rising] < 2} {fail "fewer than two rising edges between $from and $to"}
    set first [lindex $rising 0]
    set falling [lmap t [edges $times $values $level fall] {expr {$t > $first && $t <= $to ? $t : [continue]}}]
    return [duty $rising $falling]
}

# SETTLING
# Settling ends at the last sample outside the tolerance, not at an interpolated
# crossing. A run whose last tail samples are not all inside fails.
proc measure::settling_time {times values start tolerance tail} {
    check_waveform $times $values
    check_numbers [list $start $tolerance] "start and tolerance"
    if {$tolerance <= 0} {fail "tolerance must be positive"}
    if {![string is integer -strict $tail] || $tail < 0} {fail "tail must be a sample count, not '$tail'"}
    check_count $times [expr {$tail + 2}] "waveform"
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {fail "start $start lies outside the waveform"}
    set final [lindex $values end]
    set last $start
    foreach t $times v $values {
        if {$t > $start && abs($v - $final) > $tolerance} {
            set last $t
        }
    }
    if {$last >= [lindex $times end-$tail]} {fail "the waveform has not settled by the end of the run"}
    return [expr {$last - $start}]
}

# The mean over one period, taken every eighth of a period from one period after
# start, removes the ripple. Settling ends where that mean last leaves the band
# around target, and the last quiet_periods of the run must stay inside.
proc measure::mean_settling {times values start period target band quiet_periods} {
    check_numbers [list $start $period $target $band $quiet_periods] "settling input"
    if {$period <= 0 || $band <= 0} {fail "period and band must be positive"}
    set running [running_integral $times $values]
    set end [lindex $times end]
    if {$start < [lindex $times 0] || $start + $period > $end} {fail "no full period after start $start"}
    set last_outside ""
    for {set t [expr {$start + $period}]} {$t <= $end} {set t [expr {$t + $period / 8.0}]} {
        set mean [expr {([value_at $times $running $t] - [value_at $times $running [expr {$t - $period}]]) / double($period)}]
        if {abs($mean - $target) > $band} {
            set last_outside $t
        }
    }
    if {$last_outside eq ""} {fail "the mean never left the band around $target after $start"}
    if {$last_outside > $end - $quiet_periods * $period} {fail "the mean did not settle by the end of the run"}
    return [expr {$last_outside - $start}]
}

# STATIC FIGURES
proc measure::slope {x0 y0 x1 y1} {
    check_numbers [list $x0 $y0 $x1 $y1] "slope input"
    if {$x0 == $x1} {fail "slope between two points at the same x"}
    return [expr {($y1 - $y0) / double($x1 - $x0)}]
}

proc measure::line_zero {x y slope} {
    check_numbers [list $x $y $slope] "line input"
    if {$slope == 0} {fail "a flat line has no zero"}
    return [expr {$x - $y / double($slope)}]
}

proc measure::differences {values} {
    check_count $values 2 "difference input"
    check_numbers $values "difference input"
    return [lmap low [lrange $values 0 end-1] high [lrange $values 1 end] {expr {$high - $low}}]
}

proc measure::band_overlap_pct {bottoms tops} {
    check_count $bottoms 2 "band bottoms"
    if {[llength $tops] != [llength $bottoms]} {fail "[llength $bottoms] band bottoms but [llength $tops] tops"}
    check_numbers [concat $bottoms $tops] "band edges"
    set band 0
    foreach bottom $bottoms top $tops {
        if {$top <= $bottom} {fail "band $band does not rise with the code"}
        incr band
    }
    set overlaps [lmap bottom [lrange $bottoms 0 end-1] top [lrange $tops 0 end-1] next_bottom [lrange $bottoms 1 end] {
        expr {100.0 * ($top - $next_bottom) / ($top - $bottom)}
    }]
    return [tcl::mathfunc::min {*}$overlaps]
}

# Bands are in order when each band runs above the one below it at both ends
# of the code range.
proc measure::bands_in_order {bottoms tops} {
    check_count $bottoms 2 "band bottoms"
    if {[llength $tops] != [llength $bottoms]} {fail "[llength $bottoms] band bottoms but [llength $tops] tops"}
    check_numbers [concat $bottoms $tops] "band edges"
    foreach ends [list $bottoms $tops] {
        foreach low [lrange $ends 0 end-1] high [lrange $ends 1 end] {
            if {$high <= $low} {return 0}
        }
    }
    return 1
}

# Frequency at a ring current, read by linear interpolation from a curve of
# frequency against current. The curve must rise strictly with current. Beyond
# its ends it is extended along its end segment, by at most reach times its
# current span.
proc measure::frequency_at_current {currents frequencies current reach} {
    check_count $currents 2 "curve currents"
    if {[llength $frequencies] != [llength $currents]} {fail "[llength $currents] curve currents but [llength $frequencies] frequencies"}
    check_numbers [concat $currents $frequencies [list $current $reach]] "curve input"
    if {$reach < 0} {fail "reach must not be negative"}
    set points [lsort -real -index 0 [lmap i $currents f $frequencies {list $i $f}]]
    foreach previous [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $previous i0 f0
        lassign $next i1 f1
        if {$i1 == $i0} {fail "the curve holds current $i0 twice"}
        if {$f1 <= $f0} {fail "the curve does not rise between $i0 and $i1"}
    }
    set low [lindex $points 0 0]
    set high [lindex $points end 0]
    set margin [expr {$reach * ($high - $low)}]
    if {$current < $low - $margin || $current > $high + $margin} {
        fail "current $current lies beyond the curve's reach ($low to $high)"
    }
    set index 0
    while {$index < [llength $points] - 2 && $current > [lindex $points $index+1 0]} {incr index}
    lassign [lindex $points $index] i0 f0
    lassign [lindex $points $index+1] i1 f1
    return [expr {$f0 + ($f1 - $f0) * ($current - $i0) / double($i1 - $i0)}]
}

# DNL is taken only at the steps into each multiple of segment, where the unary
# and binary parts hand over.
proc measure::lsb_and_dnl {values top segment} {
    foreach name {top segment} {
        if {![string is integer -strict [set $name]] || [set $name] < 1} {fail "$name must be a positive integer"}
    }
    if {$segment >= $top} {fail "segment $segment leaves no step below code $top"}
    set codes [list 0 $top]
    for {set code $segment} {$code <= $top} {incr code $segment} {
        lappend codes [expr {$code - 1}] $code
    }
    foreach code $codes {
        if {[catch {dict exists $values $code} present] || !$present} {fail "no value for code $code"}
    }
    check_numbers [lmap code $codes {dict get $values $code}] "DAC values"

    set lsb [expr {([dict get $values $top] - [dict get $values 0]) / double($top)}]
    if {$lsb == 0} {fail "the DAC does not move from code 0 to code $top"}
    set dnl {}
    for {set code $segment} {$code <= $top} {incr code $segment} {
        set step [expr {[dict get $values $code] - [dict get $values [expr {$code - 1}]]}]
        lappend dnl [expr {$step / $lsb - 1.0}]
    }
    return [list $lsb [worst_abs $dnl]]
}

# Each list holds one duty for each input duty.
proc measure::trim_figures {inputs lows middles highs span} {
    check_count $inputs 1 "input duties"
    foreach name {lows middles highs} {
        if {[llength [set $name]] != [llength $inputs]} {fail "[llength $inputs] input duties but [llength [set $name]] $name"}
    }
    check_numbers [concat $inputs $lows $middles $highs $span] "trim duties"
    if {$span <= 0} {fail "code span must be positive"}
    set steps {}
    set down {}
    set up {}
    set neutral {}
    foreach input $inputs low $lows middle $middles high $highs {
        lappend steps [expr {($high - $low) / double($span)}]
        lappend down [expr {$middle - $low}]
        lappend up [expr {$high - $middle}]
        lappend neutral [expr {$middle - $input}]
    }
    return [dict create step [mean $steps] down [tcl::mathfunc::min {*}$down] \
                up [tcl::mathfunc::min {*}$up] neutral [worst_abs $neutral]]
}

# PRINTED VALUES
proc measure::printed_value {text name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {fail "'$name' is not a vector name"}
    set found [regexp -all -inline -line "^\\s*$name = (\\S+)\\s*$" $text]
    if {[llength $found] == 0} {fail "no printed value of $name"}
    if {[llength $found] > 2} {fail "$name is printed [expr {[llength $found] / 2}] times"}
    set value [lindex $found 1]
    check_numbers [list $value] $name
    return $value
}

# REFERENCE ALIGNMENT
# Ref delay and start count that put a ref edge at an fb edge of an open-loop
# run minus the wanted error. In the closed run the ring runs at the reset code
# until the first ref edge, so a ref delay other than the open run's shifts every
# later fb edge by the change in delay times (1 - ratio), where ratio is the
# ring's frequency at the reset code over that at the run's code. The ref net
# lags its source by lag.
proc measure::ref_alignment {fb_edges error lag earliest period base_delay ratio} {
    check_numbers [concat $fb_edges [list $error $lag $earliest $period $base_delay $ratio]] "alignment input"
    check_count $fb_edges 2 "fb edge list"
    check_increasing $fb_edges "fb edge list"
    if {$period <= 0} {fail "period must be positive"}
    if {$ratio <= 0} {fail "frequency ratio must be positive"}
    foreach fb [lrange $fb_edges 1 end] {
        set target [expr {$fb - $error - $lag}]
        set aligned $target
        for {set pass 0} {$pass < 4} {incr pass} {
            set start [expr {int(floor(($aligned - $earliest) / double($period)))}]
            set delay [expr {$aligned - $start * $period}]
            set aligned [expr {$target + ($delay - $base_delay) * (1 - $ratio)}]
        }
        if {$start >= 1} {
            return [dict create ref_delay $delay start $start aligned [expr {$aligned + $lag}]]
        }
    }
    fail "no fb edge comes late enough to align the ref"
}
