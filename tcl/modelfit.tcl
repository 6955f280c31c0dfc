package require Tcl 8.6

namespace eval modelfit {
    variable boltzmann 1.380649e-23
    variable jitter_band {1e4 1e8}      ;# the random jitter row's offsets, in Hz
}

proc modelfit::fail {message} {
    return -code error -level 2 $message
}

proc modelfit::check_numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            fail "$what holds '$value', which is not a finite number"
        }
    }
}

# NETLIST VALUES
# A SPICE number with its scale suffix (5.4k, 36p, 10meg); letters after the
# suffix are units and are ignored, as ngspice does.
proc modelfit::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa letters]} {
        fail "'$text' is not a SPICE number"
    }
    set letters [string tolower $letters]
    foreach {suffix scale} $scales {
        if {[string match $suffix* $letters]} {
            return [expr {$mantissa * $scale}]
        }
    }
    return [expr {double($mantissa)}]
}

# Value of a netlist expression such as {5.4k*res_scale}, with the named
# parameters. Only numbers, parameters, + - * / and parentheses are accepted.
proc modelfit::evaluate {text parameters} {
    set text [string trim $text]
    if {[regexp {^\{(.*)\}$} $text -> inner] || [regexp {^'(.*)'$} $text -> inner]} {
        set text $inner
    }
    set expression ""
    while {[string length [set text [string trimleft $text]]] > 0} {
        if {[regexp -nocase {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?[a-z]*)(.*)$} $text -> token text]} {
            append expression [spice_number $token]
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $text -> name text]} {
            if {![dict exists $parameters $name]} {
                fail "the expression uses '$name', which has no value"
            }
            set value [dict get $parameters $name]
            check_numbers [list $value] "parameter $name"
            append expression "($value)"
        } elseif {[regexp {^([-+*/()])(.*)$} $text -> operator text]} {
            append expression $operator
        } else {
            fail "cannot read '$text' in a netlist value"
        }
    }
    if {$expression eq "" || [catch {expr "double($expression)"} value]} {
        fail "the netlist value '$expression' does not evaluate"
    }
    return $value
}

# Element lines of one subcircuit as {name nodes value multiplier}, for its R
# and C elements only. With strict set, any other element in the cell fails, so
# that a changed topology cannot pass unnoticed.
proc modelfit::subckt_elements {netlist cell parameters {strict 1}} {
    set text [regsub -all {\n\+\s*} $netlist " "]
    set inside 0
    set found 0
    set elements {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            set inside 1
            set found 1
            set port_list [regexp -all -inline {\S+} $ports]
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind ni {r c}} {
            if {$strict} {
                fail "$cell holds '[lindex $words 0]', which is neither a resistor nor a capacitor"
            }
            continue
        }
        if {[llength $words] < 4} {
            fail "$cell: '$line' has no value"
        }
        set multiplier 1
        foreach word [lrange $words 4 end] {
            if {[regexp -nocase {^m=(.*)$} $word -> count]} {
                set multiplier [evaluate $count $parameters]
            } else {
                fail "$cell: cannot read '$word' in '$line'"
            }
        }
        set value [evaluate [lindex $words 3] $parameters]
        if {$value <= 0 || $multiplier <= 0} {
            fail "$cell: '$line' is not positive"
        }
        lappend elements [list [lindex $words 0] [lrange $words 1 2] $value $multiplier]
    }
    if {!$found} {
        fail "the netlist holds no subcircuit $cell"
    }
    if {$inside} {
        fail "subcircuit $cell has no .ends"
    }
    return [list $port_list $elements]
}

# R, C1 and C2 of a second-order filter cell with ports (vf vss): one resistor
# path from vf to an inner node, C1 from that node to vss and C2 from vf to vss.
# Parallel elements add, and m= multiplies them.
proc modelfit::filter_values {netlist cell parameters} {
    lassign [subckt_elements $netlist $cell $parameters] ports elements
    if {[llength $ports] != 2} {
        fail "$cell has ports '$ports', not (vf vss)"
    }
    lassign $ports top ground
    set conductance 0.0
    set c1 0.0
    set c2 0.0
    set inner {}
    foreach element $elements {
        lassign $element name nodes value multiplier
        lassign $nodes a b
        set kind [string tolower [string index $name 0]]
        if {$kind eq "r"} {
            if {$a eq $top && $b ni [list $top $ground]} {
                lappend inner $b
            } elseif {$b eq $top && $a ni [list $top $ground]} {
                lappend inner $a
            } else {
                fail "$cell: resistor $name does not run from $top to an inner node"
            }
            set conductance [expr {$conductance + $multiplier / $value}]
        }
    }
    set inner [lsort -unique $inner]
    if {[llength $inner] != 1} {
        fail "$cell has [llength $inner] inner nodes behind its resistors, not one"
    }
    foreach element $elements {
        lassign $element name nodes value multiplier
        if {[string tolower [string index $name 0]] ne "c"} continue
        set pair [lsort $nodes]
        if {$pair eq [lsort [list $top $ground]]} {
            set c2 [expr {$c2 + $value * $multiplier}]
        } elseif {$pair eq [lsort [list $inner $ground]]} {
            set c1 [expr {$c1 + $value * $multiplier}]
        } else {
            fail "$cell: capacitor $name between [join $nodes { and }] is not part of the filter"
        }
    }
    if {$c1 == 0 || $c2 == 0} {
        fail "$cell lacks C1 or C2"
    }
    return [dict create r [expr {1.0 / $conductance}] c1 $c1 c2 $c2]
}

# Product of the resistance into node and the capacitance from node to ground
# in a cell, for the duty detector's time constant.
proc modelfit::node_tau {netlist cell node parameters} {
    lassign [subckt_elements $netlist $cell $parameters 0] ports elements
    set ground [lindex $ports end]
    set conductance 0.0
    set capacitance 0.0
    foreach element $elements {
        lassign $element name nodes value multiplier
        if {$node ni $nodes} continue
        if {[string tolower [string index $name 0]] eq "r"} {
            set conductance [expr {$conductance + $multiplier / $value}]
        } elseif {[lsort $nodes] eq [lsort [list $node $ground]]} {
            set capacitance [expr {$capacitance + $value * $multiplier}]
        }
    }
    if {$conductance == 0 || $capacitance == 0} {
        fail "$cell has no resistor or no capacitor to ground on $node"
    }
    return [expr {$capacitance / $conductance}]
}

# LINES AND INTERPOLATION
proc modelfit::line_fit {xs ys} {
    if {[llength $xs] != [llength $ys]} {fail "[llength $xs] x values but [llength $ys] y values"}
    if {[llength $xs] < 2} {fail "a line needs two points or more"}
    check_numbers [concat $xs $ys] "line input"
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {fail "every x value is the same"}
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Linear interpolation in a table of increasing xs; outside it the end pieces
# are extended by no more than one interval.
proc modelfit::interpolate {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {fail "an interpolation table needs two points or more of x and y"}
    check_numbers [concat $xs $ys [list $x]] "interpolation input"
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b <= $a} {fail "interpolation x values do not increase at $b"}
    }
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < 2 * $first - [lindex $xs 1] || $x > 2 * $last - [lindex $xs end-1]} {
        fail "$x lies beyond the table from $first to $last"
    }
    set index [expr {min(max([lsearch -sorted -real -bisect $xs $x], 0), [llength $xs] - 2)}]
    lassign [lrange $xs $index $index+1] x0 x1
    lassign [lrange $ys $index $index+1] y0 y1
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# NOISE SPECTRA
# Least-squares fit of S(f) = white + flicker / f with each point weighted by
# 1 / S, so that every decade counts alike. A flicker term that fits below zero
# is taken as none. A band, when given, keeps only the points inside it: a line
# that rolls off above the jitter band would otherwise pull the white level
# below what the band sees.
proc modelfit::noise_fit {frequencies densities {band {}}} {
    if {[llength $frequencies] != [llength $densities]} {
        fail "a noise fit needs as many densities as frequencies"
    }
    check_numbers [concat $frequencies $densities] "noise spectrum"
    if {$band ne {}} {
        lassign $band low high
        check_numbers $band "noise fit band"
        set inside {}
        set inside_densities {}
        foreach f $frequencies s $densities {
            if {$f >= $low && $f <= $high} {
                lappend inside $f
                lappend inside_densities $s
            }
        }
        set frequencies $inside
        set densities $inside_densities
    }
    if {[llength $frequencies] < 3} {
        fail "a noise fit needs three points or more of frequency and density"
    }
    foreach f $frequencies s $densities {
        if {$f <= 0 || $s <= 0} {fail "noise spectrum point ($f, $s) is not positive"}
    }
    set a11 0.0
    set a12 0.0
    set a22 0.0
    set b1 0.0
    set b2 0.0
    foreach f $frequencies s $densities {
        set w [expr {1.0 / ($s * $s)}]
        set a11 [expr {$a11 + $w}]
        set a12 [expr {$a12 + $w / $f}]
        set a22 [expr {$a22 + $w / ($f * $f)}]
        set b1 [expr {$b1 + $w * $s}]
        set b2 [expr {$b2 + $w * $s / $f}]
    }
    set determinant [expr {$a11 * $a22 - $a12 * $a12}]
    if {$determinant <= 0} {fail "the noise spectrum spans too few frequencies to fit"}
    set white [expr {($b1 * $a22 - $b2 * $a12) / $determinant}]
    set flicker [expr {($a11 * $b2 - $a12 * $b1) / $determinant}]
    if {$flicker < 0} {
        set flicker 0.0
        set white [expr {$b1 / $a11}]
    }
    if {$white < 0} {
        set white 0.0
        set flicker [expr {$b2 / $a22}]
    }
    return [list $white $flicker]
}

# Mean over one cycle of values sampled at phases in [0, 1), by the periodic
# trapezoidal rule on the sorted phases.
proc modelfit::cycle_mean {phases values} {
    if {[llength $phases] != [llength $values] || [llength $phases] < 2} {
        fail "a cycle mean needs two samples or more of phase and value"
    }
    check_numbers [concat $phases $values] "cycle samples"
    set pairs [lsort -real -index 0 [lmap x $phases v $values {
        if {$x < 0 || $x >= 1} {fail "phase $x lies outside one cycle"}
        list $x $v
    }]]
    set sum 0.0
    set count [llength $pairs]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $pairs $index] x0 v0
        lassign [lindex $pairs [expr {($index + 1) % $count}]] x1 v1
        if {$index == $count - 1} {
            set x1 [expr {$x1 + 1.0}]
        }
        if {$x1 <= $x0} {fail "two samples share phase $x0"}
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($x1 - $x0)}]
    }
    return $sum
}

# Periodic linear interpolation of samples over one cycle.
proc modelfit::cycle_value {phases values x} {
    set pairs [lsort -real -index 0 [lmap p $phases v $values {list $p $v}]]
    set first [lindex $pairs 0]
    set last [lindex $pairs end]
    lappend pairs [list [expr {[lindex $first 0] + 1.0}] [lindex $first 1]]
    set pairs [linsert $pairs 0 [list [expr {[lindex $last 0] - 1.0}] [lindex $last 1]]]
    return [interpolate [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}] $x]
}

# IMPULSE SENSITIVITY
# crossings: one list of times for each kind of crossing of the ring (a stage
# output rising or falling); the first list belongs to the kicked node's own
# rising crossing. clean: the window {from to} with no kick, where the period
# is read. kicks: {time charge} of each kick, in time order. A kick's phase
# shift is the change in the crossings' residual against the clean period from
# the last crossing before it to the last crossing before the next kick (or the
# end), so the slow settling after a kick is included. Crossings within guard
# before a kick's centre count as after it, because the pulse has a width.
# Returns one dict per
# kick: phase in [0, 1) after the kicked node's rising crossing, the shift in
# seconds (positive when the crossings come later) and the sensitivity in
# radians of phase advance per coulomb.
proc modelfit::impulse_sensitivity {crossings clean kicks {guard 0}} {
    lassign $clean from to
    check_numbers [list $from $to] "clean window"
    if {[llength $crossings] < 1} {fail "no crossings"}
    if {[llength $kicks] < 1} {fail "no kicks"}
    set periods {}
    set origins {}
    foreach times $crossings {
        measure::check_increasing $times "crossing list"
        set inside [lmap t $times {expr {$t >= $from && $t <= $to ? $t : [continue]}}]
        if {[llength $inside] < 2} {fail "fewer than two crossings of one kind in the clean window"}
        lappend periods [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
        lappend origins [lindex $inside 0]
    }
    set period [measure::mean $periods]
    foreach value $periods {
        if {abs($value - $period) > 0.01 * $period} {fail "the crossings disagree on the period in the clean window"}
    }

    set ends [lrange [lmap kick $kicks {lindex $kick 0}] 1 end]
    lappend ends Inf
    set result {}
    foreach kick $kicks end $ends {
        lassign $kick time charge
        check_numbers [list $time $charge] "kick"
        if {$charge == 0} {fail "a kick carries no charge"}
        if {$time <= $to} {fail "a kick at $time lies inside the clean window"}
        set shifts {}
        foreach times $crossings origin $origins {
            set before [lindex $times [lsearch -sorted -real -bisect $times [expr {$time - $guard}]]]
            set after [lindex $times [lsearch -sorted -real -bisect $times [expr {$end - $guard}]]]
            if {$before eq "" || $after eq "" || $after <= $time} {
                fail "no crossing before the kick at $time or before the next one"
            }
            set residuals {}
            foreach t [list $before $after] {
                lappend residuals [expr {$t - $origin - round(($t - $origin) / $period) * $period}]
            }
            lappend shifts [expr {[lindex $residuals 1] - [lindex $residuals 0]}]
        }
        set shift [measure::mean $shifts]
        if {abs($shift) > 0.25 * $period} {fail "the kick at $time moved the ring by more than a quarter period"}
        set own [lindex $crossings 0]
        set last [lindex $own [lsearch -sorted -real -bisect $own $time]]
        set phase [expr {($time - $last) / $period}]
        set phase [expr {$phase - floor($phase)}]
        set advance [expr {-2 * acos(-1) * $shift / $period}]
        lappend result [dict create phase $phase shift $shift sensitivity [expr {$advance / $charge}]]
    }
    return $result
}

# Free-running phase noise S_phi(f) = white / f^2 + flicker / f^3 (rad^2/Hz,
# one-sided) of a ring with nodes equal nodes, from the sensitivity h(x) of one
# node (rad/C) and the noise current into it at each phase, w(x) + k(x) / f
# (A^2/Hz). White noise adds as the cycle mean of h^2 w, and flicker noise, which
# is slow, as the square of the cycle mean of h sqrt(k).
proc modelfit::ring_phase_noise {sensitivity noise nodes} {
    set phases [lmap item $sensitivity {dict get $item phase}]
    set h [lmap item $sensitivity {dict get $item sensitivity}]
    set noise_phases [lmap item $noise {dict get $item phase}]
    set white [lmap item $noise {dict get $item white}]
    set flicker [lmap item $noise {dict get $item flicker}]
    check_numbers [concat $white $flicker] "noise samples"
    foreach value [concat $white $flicker] {
        if {$value < 0} {fail "a noise density is negative"}
    }
    set squared {}
    set weighted {}
    foreach x $phases value $h {
        lappend squared [expr {$value * $value * [cycle_value $noise_phases $white $x]}]
        lappend weighted [expr {$value * sqrt(max(0.0, [cycle_value $noise_phases $flicker $x]))}]
    }
    set scale [expr {$nodes / (4 * acos(-1) ** 2)}]
    return [dict create white [expr {$scale * [cycle_mean $phases $squared]}] \
                flicker [expr {$scale * [cycle_mean $phases $weighted] ** 2}]]
}

# COMPARATOR
# Threshold of a comparator from {difference decision} pairs: halfway between
# the highest difference decided 0 and the lowest decided 1. Decisions that
# overlap fail, and so does a set that never changes.
proc modelfit::threshold {pairs} {
    set low {}
    set high {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {fail "'$pair' is not a difference and a decision"}
        lassign $pair difference decision
        check_numbers [list $difference] "input difference"
        if {$decision eq "0"} {
            lappend low $difference
        } elseif {$decision eq "1"} {
            lappend high $difference
        } else {
            fail "decision '$decision' is neither 0 nor 1"
        }
    }
    if {[llength $low] == 0 || [llength $high] == 0} {fail "every decision is the same"}
    set top [tcl::mathfunc::max {*}$low]
    set bottom [tcl::mathfunc::min {*}$high]
    if {$top >= $bottom} {fail "a difference of $top was decided 0 above one of $bottom decided 1"}
    return [list [expr {0.5 * ($top + $bottom)}] [expr {0.5 * ($bottom - $top)}]]
}

# INSTANTANEOUS FREQUENCY
# Time at which a stepped frequency has made half its change, after at. edges:
# times of one edge kind; before and after: windows {from to} for the frequency
# before and after the step. Each period is placed at its midpoint. A change
# under 1e-4 of the frequency is taken as none.
proc modelfit::step_delay {edges at before after} {
    measure::check_increasing $edges "edge list"
    set times {}
    set frequencies {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lappend times [expr {0.5 * ($a + $b)}]
        lappend frequencies [expr {1.0 / ($b - $a)}]
    }
    set means {}
    foreach window [list $before $after] {
        lassign $window from to
        set inside [lmap t $times f $frequencies {expr {$t >= $from && $t <= $to ? $f : [continue]}}]
        if {[llength $inside] < 1} {fail "no period in the window from $from to $to"}
        lappend means [measure::mean $inside]
    }
    lassign $means f0 f1
    if {abs($f1 - $f0) < 1e-4 * $f0} {fail "the frequency did not change"}
    set middle [expr {0.5 * ($f0 + $f1)}]
    set sign [expr {$f1 > $f0 ? 1 : -1}]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $frequencies 0 end-1] v1 [lrange $frequencies 1 end] {
        if {$t1 <= $at} continue
        if {$sign * ($v0 - $middle) < 0 && $sign * ($v1 - $middle) >= 0} {
            set crossing [expr {$t0 + ($middle - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            return [dict create delay [expr {$crossing - $at}] before $f0 after $f1]
        }
    }
    fail "the frequency never made half its step after $at"
}
