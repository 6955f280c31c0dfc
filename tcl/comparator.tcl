package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] dac.tcl]

namespace eval comparator {
    variable period 4e-9            ;# reference period
    variable first_rise 1e-9        ;# first rising clk edge of a search run
    variable clock_edge 20e-12      ;# source edge ahead of the kit buffer
    variable update_start 0.35e-9   ;# search update after a decision
    variable update_width 0.4e-9
    variable update_ramp 10e-12
    variable charge_start 0.2e-9    ;# charge window from this after the previous decision
    variable charge_end 0.2e-9      ;# to this after the decision, ahead of any input change
    variable search_cap 1e-12
    variable vf_resistance 1k       ;# vf source: filter R in series with C2
    variable vf_capacitance 0.37p
    variable vdac_resistance 10k
    variable hold_resistance 100meg
    variable shunt 1e10
    # The DAC deck's operating point needs a lighter shunt. At 1e10 the DAC
    # with the steered bias cell found none at fast (node iref).
    variable quiet_shunt 1e12
    # The decide-phase noise deck's operating point fails at single shunt
    # values that move with the common mode by a microvolt (1e10 on one run at
    # typical, 1e12 on the next), while its neighbours converge, so the noise
    # decks try these in turn. The shunt carries no noise of its own.
    variable noise_shunts {1e12 1e11 1e13 1e10}
    variable codes {0 1023}
    # Nodes that float while the cell amplifies, with the level each is reset to
    variable floating {gate1_plus vb gate1_minus vb gate2_plus vb gate2_minus vb gate3_plus vb
                       gate3_minus vb gate4_plus vb gate4_minus vb latch_plus vdd latch_minus vdd}
    # Each storage capacitor pair: drain pair, then the gate pair it feeds
    variable stores {
        store1 {drain1_plus drain1_minus gate2_plus gate2_minus}
        store2 {drain2_plus drain2_minus gate3_plus gate3_minus}
        store3 {drain3_plus drain3_minus gate4_plus gate4_minus}
        store4 {drain4_plus drain4_minus latch_plus latch_minus}
    }
}

proc comparator::fail {message} {
    return -code error -level 2 $message
}

proc comparator::check_numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            fail "$what holds '$value', which is not a finite number"
        }
    }
}

# ARITHMETIC
proc comparator::lsb {vdac_low vdac_high {codes 1023}} {
    check_numbers [list $vdac_low $vdac_high $codes] "DAC end points"
    if {$vdac_high <= $vdac_low} {fail "vdac at the top code ($vdac_high V) is not above the bottom ($vdac_low V)"}
    return [expr {($vdac_high - $vdac_low) / double($codes)}]
}

# Search steps from first down to the first one at or below last, each ratio
# times the one before.
proc comparator::steps {first last ratio} {
    check_numbers [list $first $last $ratio] "step settings"
    if {$first <= 0 || $last <= 0} {fail "steps must be positive"}
    if {$ratio < 0.5 || $ratio >= 1} {fail "step ratio $ratio lies outside 0.5 to 1"}
    set steps [list $first]
    while {[lindex $steps end] > $last * (1 + 1e-9)} {
        lappend steps [expr {[lindex $steps end] * $ratio}]
    }
    return $steps
}

# One entry per decision: {time step settle}. Time is the falling edge of the
# clock source, step the move applied after the decision, signed later by the
# decision. The first decision only settles the cell: the operating point
# leaves the input gates unreset, since their reset follows a falling clk
# edge. After the last decision the input moves by half the last step, to
# the middle of the bracket.
proc comparator::schedule {steps} {
    variable period
    variable first_rise
    check_numbers $steps "search steps"
    if {[llength $steps] == 0} {fail "a search needs one step or more"}
    set time [expr {$first_rise + $period / 2}]
    set decisions [list [list $time 0 1]]
    foreach step [concat $steps [list [expr {[lindex $steps end] / 2.0}]]] {
        set time [expr {$time + $period}]
        lappend decisions [list $time $step 0]
    }
    return $decisions
}

# Offset from decisions: it lies above every input decided 0 and below every
# input decided 1. An input decided 0 above one decided 1 fails, and so does a
# search whose decisions all agree.
proc comparator::offset_bracket {inputs decisions} {
    check_numbers $inputs "search inputs"
    if {[llength $inputs] != [llength $decisions]} {
        fail "[llength $inputs] inputs but [llength $decisions] decisions"
    }
    set low ""
    set high ""
    foreach input $inputs decision $decisions {
        switch -- $decision {
            0 {if {$low eq "" || $input > $low} {set low $input}}
            1 {if {$high eq "" || $input < $high} {set high $input}}
            default {fail "decision '$decision' is neither 0 nor 1"}
        }
    }
    if {$low eq ""} {fail "every decision is 1, so the offset lies below the searched range"}
    if {$high eq ""} {fail "every decision is 0, so the offset lies above the searched range"}
    if {$low >= $high} {fail "an input decided 0 ($low V) lies above one decided 1 ($high V)"}
    return [dict create low $low high $high offset [expr {0.5 * ($low + $high)}] width [expr {$high - $low}]]
}

proc comparator::check_spectrum {freqs density} {
    check_numbers [concat $freqs $density] "noise spectrum"
    if {[llength $freqs] != [llength $density]} {fail "[llength $freqs] frequencies but [llength $density] densities"}
    if {[llength $freqs] < 2} {fail "a noise spectrum needs two points or more"}
    foreach previous [lrange $freqs 0 end-1] f [lrange $freqs 1 end] {
        if {$f <= $previous} {fail "frequency does not increase at $f"}
    }
    foreach value $density {
        if {$value < 0} {fail "noise density $value is negative"}
    }
}

# Power of a noise density (V/rtHz) sampled twice, dt apart, against a stored
# copy: the weight 2 sin^2(pi f dt) is 1 on average, so white noise counts
# once per sample, and it removes what changes slowly. Each interval takes
# the mean of its end powers and the exact integral of the weight.
proc comparator::cds_power {freqs density dt} {
    check_spectrum $freqs $density
    check_numbers [list $dt] "sample interval"
    if {$dt <= 0} {fail "sample interval must be positive"}
    set pi [expr {acos(-1)}]
    set total 0.0
    foreach f1 [lrange $freqs 0 end-1] f2 [lrange $freqs 1 end] d1 [lrange $density 0 end-1] d2 [lrange $density 1 end] {
        set weight [expr {($f2 - $f1) - (sin(2 * $pi * $f2 * $dt) - sin(2 * $pi * $f1 * $dt)) / (2 * $pi * $dt)}]
        set total [expr {$total + 0.5 * ($d1 ** 2 + $d2 ** 2) * $weight}]
    }
    return $total
}

proc comparator::value_near {freqs values f} {
    check_numbers [concat $freqs $values [list $f]] "spectrum"
    set best ""
    foreach x $freqs y $values {
        if {$best eq "" || abs(log($x / $f)) < abs(log($bestx / $f))} {
            set best $y
            set bestx $x
        }
    }
    if {abs(log($bestx / $f)) > log(1.5)} {fail "no spectrum point near $f Hz"}
    return $best
}

# DECISIONS FROM A SEARCH RUN
# For each scheduled decision: the falling clk edge at the cell, the input
# difference there, the decision read after it, the charge that entered inp
# over the cycle that ends with it and the delay to q where q moved. The charge
# window leaves out the input's own moves between decisions, which happen
# while the sampling switch is open.
proc comparator::decisions {table schedule vdd} {
    variable charge_start
    variable charge_end
    variable period
    set times [spice::column $table time]
    set clk [spice::column $table v(clk)]
    set q [spice::column $table v(q)]
    set difference [lmap p [spice::column $table v(inp)] n [spice::column $table v(inn)] {expr {$p - $n}}]
    set charge [measure::running_integral $times [spice::column $table i(vkick)]]
    set half [expr {$vdd / 2.0}]

    set results {}
    set previous ""
    foreach entry $schedule {
        lassign $entry time step settle
        set fall [measure::first_crossing $times $clk $half fall [expr {$time - 0.2e-9}] [expr {$time + 0.3e-9}]]
        if {$fall eq ""} {fail "no falling clk edge near $time s"}
        set input [measure::value_at $times $difference $fall]
        set read [expr {$fall + 0.3e-9}]
        set decision [expr {[measure::value_at $times $q $read] > $half}]
        set before [expr {[measure::value_at $times $q [expr {$fall - 10e-12}]] > $half}]
        set delay ""
        if {$decision != $before} {
            set toggle [measure::first_crossing $times $q $half [expr {$decision ? "rise" : "fall"}] $fall $read]
            if {$toggle eq ""} {fail "q changed after $fall s without crossing half the supply"}
            set delay [expr {$toggle - $fall}]
        }
        set cycle_charge ""
        if {$previous ne ""} {
            set from [expr {$previous + $charge_start}]
            set to [expr {$fall + $charge_end}]
            set cycle_charge [expr {[measure::value_at $times $charge $to] - [measure::value_at $times $charge $from]}]
        }
        lappend results [dict create fall $fall input $input decision $decision delay $delay charge $cycle_charge \
                             settle $settle]
        set previous $fall
    }
    return $results
}

# Offset of a search and the charge per cycle there: the mean over the last
# three decisions, which lie within a few steps of the offset.
proc comparator::search_result {decisions} {
    set decisions [lmap d $decisions {if {[dict get $d settle]} continue; set d}]
    set result [offset_bracket [lmap d $decisions {dict get $d input}] [lmap d $decisions {dict get $d decision}]]
    set charges [lmap d [lrange $decisions end-2 end] {dict get $d charge}]
    if {[llength $charges] < 3 || "" in $charges} {fail "the search has fewer than three cycles with a charge"}
    check_numbers $charges "search charges"
    dict set result charge [expr {[tcl::mathop::+ {*}$charges] / 3.0}]
    return $result
}

# DECK PIECES
proc comparator::pwl {points} {
    set text {}
    foreach {time value} $points {
        lappend text [format "%.6g %.9g" $time $value]
    }
    return "PWL([join $text])"
}

# Breakpoints that hold the step at 2 ps through each decision and at 10 ps
# through the phase changes around the clock edges. The run starts with the
# latch at its balance point, which it leaves within 0.1 ns, so the start is
# held at 2 ps too. Larger steps across these events stopped runs with
# "timestep too small", and across the latch's regeneration they can let it
# fall the wrong way.
proc comparator::step_guide {schedule stop} {
    variable period
    variable clock_edge
    set windows [list [list 0 0.4e-9 2e-12] [list 0.4e-9 1e-9 10e-12]]
    foreach entry $schedule {
        set fall [expr {[lindex $entry 0] + $clock_edge}]
        set rise [expr {$fall - $period / 2}]
        lappend windows [list [expr {$rise - 10e-12}] [expr {$rise + 150e-12}] 10e-12]
        lappend windows [list [expr {$fall - 10e-12}] [expr {$fall + 60e-12}] 2e-12]
        lappend windows [list [expr {$fall + 60e-12}] [expr {$fall + 300e-12}] 10e-12]
    }
    set marks {}
    foreach window $windows {
        lassign $window from to spacing
        for {set k 0} {$from + $k * $spacing < min($to, $stop)} {incr k} {
            lappend marks [expr {round(($from + $k * $spacing) * 1e15)}]
        }
    }
    set points {}
    set level 0
    foreach mark [lsort -integer -unique $marks] {
        if {$mark < 0} {continue}
        lappend points [expr {$mark * 1e-15}] $level
        set level [expr {1e-3 - $level}]
    }
    return [list "Vstep_guide step_guide 0 [pwl $points]" "Rstep_guide step_guide 0 1meg"]
}

# Windows of the same kind for a deck whose cell clock follows the source
# edges (rises, falls) through a driver and a clock path. Each window opens at
# the shortest delay (early) and closes at the longest (late), so one deck
# covers the cell's events at every corner.
proc comparator::edge_windows {rises falls early late} {
    check_numbers [list {*}$rises {*}$falls $early $late] "clock edges and delays"
    if {$early > $late} {fail "the shortest clock delay $early exceeds the longest $late"}
    set windows {}
    foreach rise $rises {
        lappend windows [list [expr {$rise + $early - 10e-12}] [expr {$rise + $late + 150e-12}] 10e-12]
    }
    foreach fall $falls {
        lappend windows [list [expr {$fall + $early - 10e-12}] [expr {$fall + $late + 60e-12}] 2e-12]
        lappend windows [list [expr {$fall + $late + 60e-12}] [expr {$fall + $late + 300e-12}] 10e-12]
    }
    return $windows
}

# Breakpoint times of the windows before stop, on a 1 fs grid. A window whose
# spacing is not below the deck's own step cap (coarsest) only adds points, so
# it is left out.
proc comparator::breakpoints {windows stop {coarsest Inf}} {
    set marks {}
    foreach window $windows {
        if {[llength $window] != 3} {fail "a window needs a start, an end and a spacing: $window"}
        check_numbers $window "window"
        lassign $window from to spacing
        if {$spacing <= 0} {fail "a window spacing of $spacing"}
        if {$spacing >= $coarsest} continue
        for {set k 0} {$from + $k * $spacing < min($to, $stop)} {incr k} {
            set mark [expr {round(($from + $k * $spacing) * 1e15)}]
            if {$mark >= 0} {lappend marks $mark}
        }
    }
    return [lmap mark [lsort -integer -unique $marks] {expr {$mark * 1e-15}}]
}

# OFFSET SEARCH DECK
# The testbench drives vf through the filter's C2 and a series resistor, and
# vdac through the DAC's output resistance, both from the common mode, vf
# offset by start. The cell's ib takes 10 uA from an ideal source, as in the
# other block benches: the bias block cost 30 % of the run, and its mismatch
# moves the tail currents together, which changes gain but not offset. az_en
# and pd hold still in this run, so they come from ideal levels; clk comes
# through a kit buffer. After each decision a current into a 1 pF node moves vf
# by the scheduled step, down when q = 1. Each common mode has a deck of its
# own: stepping both inputs by 0.2 V in the run kicks the bias line vb, and
# the offset then takes several cycles to return.
proc comparator::search_deck {path preamble common start steps {max_step 20e-12}} {
    variable period
    variable first_rise
    variable clock_edge
    variable update_start
    variable update_width
    variable update_ramp
    variable search_cap
    variable vf_resistance
    variable vf_capacitance
    variable vdac_resistance
    variable shunt
    check_numbers [list $common $start $max_step] "search settings"
    set vdd [spice::vdd]
    set schedule [schedule $steps]
    set stop [expr {[lindex $schedule end 0] + 0.95e-9}]

    set rate [list 0 0]
    foreach entry $schedule {
        lassign $entry time step
        set from [expr {$time + $clock_edge + $update_start}]
        set level [expr {$search_cap * $step / ($update_width + $update_ramp)}]
        lappend rate $from 0 [expr {$from + $update_ramp}] $level \
            [expr {$from + $update_ramp + $update_width}] $level [expr {$from + 2 * $update_ramp + $update_width}] 0
    }

    set lines [list "comparator offset search" $preamble ".option rshunt=$shunt method=gear"]
    lappend lines "Vsupply vdd 0 {vdd}" "Vlogic vlogic 0 {vdd}" "Vzero zero 0 0"
    lappend lines "Vbias_supply vdd_bias 0 {vdd}" "Ibias vdd_bias ib 10u"
    lappend lines "Vclk_drive clk_drive 0 PULSE(0 {vdd} [expr {$first_rise - $clock_edge / 2}] $clock_edge $clock_edge [expr {$period / 2 - $clock_edge}] $period)"
    lappend lines "Xclk 0 vlogic clk_drive clk BUFx2_ASAP7_75t_R" "Vaz az_en 0 {vdd}" "Vpd pd 0 0"
    lappend lines "Vrate rate 0 [pwl $rate]"
    lappend lines "Bsearch 0 search I = {v(rate) * (v(q_load) > [expr {$vdd / 2.0}] ? -1 : 1)}" "Csearch search 0 $search_cap"
    lappend lines "Bvf vf_source 0 V = {$common + $start + v(search)}" "Rvf vf_source vf $vf_resistance" "Cvf vf 0 $vf_capacitance"
    lappend lines "Vkick vf inp 0" "Vvdac vdac_source 0 $common" "Rvdac vdac_source inn $vdac_resistance"
    lappend lines "Xdut inp inn clk az_en pd ib q vdd 0 comparator"
    lappend lines "Xload 0 vlogic q q_load BUFx2_ASAP7_75t_R"
    lappend lines {*}[step_guide $schedule $stop]

    lappend lines ".tran 1p $stop 0 $max_step"
    set table [file rootname [file tail $path]].txt
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "run"
    lappend lines {*}[split [spice::statistics_lines] \n]
    lappend lines "wrdata $table v(clk) v(q) v(inp) v(inn) i(vkick) i(vsupply)" ".endc" ".end"
    spice::write_file $path [join $lines \n]\n
    return [dict create deck $path table [file join [file dirname $path] $table] schedule $schedule stop $stop]
}

# DAC OPERATING POINTS
# The DAC with its bias, vf held at 0.3 V, idac into 0.3 V and hold open. A
# deck given a shunt is a retry, and its bias block's gate lines also get the
# nodesets that the dac bench gives them. They are left out of the first deck,
# because at typical they moved the LSB by 6 parts in 1e4.
proc comparator::dac_deck {path codes {shunt {}}} {
    set vdd [spice::vdd]
    set controls {row0 row1 row2 row3 col0 col1 col2 col3 col4 col5 col6 col7 lsb0 lsb1 lsb2 lsb3 lsb4}
    set lines [list "dac end points for the comparator bench" [spice::preamble] ".include spice/dac.spice"]
    variable quiet_shunt
    if {$shunt eq {}} {
        lappend lines ".option klu rshunt=$quiet_shunt" ".nodeset v(ib_dac)=0.3"
    } else {
        lappend lines ".option klu rshunt=$shunt" ".nodeset v(ib_dac)=0.3 v(iref)=0.4 v(xbias.mirror_gate)=0.48\
            v(xbias.cascode_gate)=0.38 v(xbias.sleep_mirror_gate)=0.48 v(xbias.sleep_cascode_gate)=0.38"
    }
    lappend lines "Vsupply vdd 0 {vdd}" "Vzero zero 0 0" "Iref vdd iref 10u" "Vspare spare 0 0.35"
    lappend lines "Xbias iref zero zero spare spare spare spare ib_dac spare spare vdd 0 bias"
    foreach name $controls level [code_levels [lindex $codes 0]] {
        lappend lines "V$name ${name}_drive 0 [expr {$level * $vdd}]"
        lappend lines "Xdrive_$name 0 vdd ${name}_drive $name BUFx2_ASAP7_75t_R"
    }
    lappend lines "Xdrive_hold 0 vdd zero hold BUFx2_ASAP7_75t_R"
    lappend lines "Xdac [join $controls] hold ib_dac vf vdac idac vdd 0 dac"
    lappend lines "Vvf vf 0 0.3" "Vidac idac 0 0.3"
    set table [file rootname [file tail $path]].txt
    lappend lines ".control" "set numdgt=12"
    set first 1
    foreach code $codes {
        if {!$first} {
            foreach name $controls level [code_levels $code] {
                lappend lines "alter V$name dc = [expr {$level * $vdd}]"
            }
        }
        lappend lines "op" "let vdac_$code = v(vdac)" "print vdac_$code [expr {$first ? ">" : ">>"}] $table"
        set first 0
    }
    lappend lines ".endc" ".end"
    spice::write_file $path [join $lines \n]\n
    return [dict create deck $path table [file join [file dirname $path] $table]]
}

interp alias {} comparator::code_levels {} dac::levels

# NOISE DECKS
# A copy of the cell named comparator_noise, in which every node that floats
# while the cell amplifies holds its reset level through a noiseless 100 Mohm,
# so that an operating point exists, and probes give the voltage held on
# each pair of storage capacitors.
proc comparator::noise_cell {netlist} {
    variable floating
    variable stores
    variable hold_resistance
    if {![regexp -line {^\.subckt comparator (.*)$} $netlist -> ports]} {fail "the netlist holds no comparator subcircuit"}
    set start [string first ".subckt comparator " $netlist]
    set end [string first ".ends comparator" $netlist $start]
    if {$end < 0} {fail "the comparator subcircuit has no end"}
    set body [string range $netlist $start [expr {$end - 1}]]
    set nodes {}
    foreach line [lrange [split $body \n] 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        switch -regexp -- [lindex $fields 0] {
            {^[Nn]} {lappend nodes {*}[lrange $fields 1 4]}
            {^[RrCc]} {lappend nodes {*}[lrange $fields 1 2]}
        }
    }
    set needed [dict keys $floating]
    foreach {name pair} $stores {lappend needed {*}$pair}
    foreach {node level} $floating {lappend needed $level}
    foreach node [lsort -unique $needed] {
        if {$node ni $nodes && $node ni $ports} {fail "the comparator has no node $node"}
    }
    set lines [list [string map {".subckt comparator " ".subckt comparator_noise "} [lindex [split $body \n] 0]]]
    lappend lines {*}[lrange [split $body \n] 1 end]
    foreach {node level} $floating {
        lappend lines "Rhold_$node $node $level $hold_resistance noisy=0"
    }
    # Both latches would rest at their balance points, where the operating
    # point was not always found. 1 kohm to vdd keeps the decision latch's
    # outputs high, below the loop gain of its cross-coupled pairs, and q is
    # pulled low.
    lappend lines "Rhold_out_plus out_plus vdd 1k noisy=0" "Rhold_out_minus out_minus vdd 1k noisy=0"
    lappend lines "Rhold_q q vss 10k noisy=0"
    foreach {name pair} $stores {
        lassign $pair dp dm gp gm
        lappend lines "B$name $name vss V = {v($dp) - v($dm) + v($gp) - v($gm)}"
    }
    lappend lines "Blatch_input latch_input vss V = {v(latch_plus) - v(latch_minus)}"
    lappend lines "Blatch_output latch_output vss V = {v(out_plus) - v(out_minus)}"
    lappend lines ".ends comparator_noise"
    return [join $lines \n]
}

# Two decks at one common mode. store: clk low with az_en high, the cell
# auto-zeroing, noise held on each storage pair. decide: clk low with az_en
# low, the chain amplifying as in the amplify phase and the latch at its
# balance point, noise at the latch input. The amplify
# phase itself (clk high) found no operating point, even from node voltages
# taken at the end of a transient into it, and the decide deck needs 500
# iterations of its operating point at some common modes. ib comes from an ideal 10 uA as in
# the search decks, so the bias block's own noise is left out.
proc comparator::noise_decks {dir common shunt} {
    variable stores
    variable vf_resistance
    variable vf_capacitance
    variable vdac_resistance
    set vdd [spice::vdd]
    set cell [file join $dir comparator_noise.spice]
    spice::write_file $cell [noise_cell [spice::read_file [spice::env_value SIGNOFF_NETLIST]]]\n
    set decks {}
    foreach {phase az} [list store $vdd decide 0] {
        set lines [list "comparator noise, $phase" [spice::preamble] ".include $cell" ".option rshunt=$shunt itl1=500"]
        lappend lines "Vsupply vdd 0 {vdd}" "Vlogic vlogic 0 {vdd}" "Ibias vdd ib 10u"
        lappend lines "Vclk_drive clk_drive 0 0" "Vaz_drive az_drive 0 $az" "Vzero zero 0 0"
        lappend lines "Xclk 0 vlogic clk_drive clk BUFx2_ASAP7_75t_R" "Xaz 0 vlogic az_drive az_en BUFx2_ASAP7_75t_R"
        lappend lines "Xpd 0 vlogic zero pd BUFx2_ASAP7_75t_R"
        lappend lines "Vinp vf_source 0 dc $common ac 1" "Rvf vf_source vf $vf_resistance noisy=0" "Cvf vf 0 $vf_capacitance"
        lappend lines "Vkick vf inp 0" "Vinn inn_source 0 $common" "Rvdac inn_source inn $vdac_resistance noisy=0"
        lappend lines "Xdut inp inn clk az_en pd ib q vdd 0 comparator_noise"
        lappend lines "Xload 0 vlogic q q_load BUFx2_ASAP7_75t_R"
        lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "op"
        if {$phase eq "store"} {
            foreach {name pair} $stores {
                lappend lines "noise v(xdut.$name) vinp dec 20 1e3 1e11" "setplot noise1"
                lappend lines "wrdata ${name}_noise.txt onoise_spectrum" "destroy all"
            }
        } else {
            set gains [list mag(v(xdut.latch_input))]
            foreach {name pair} $stores {
                lappend gains "mag(v(xdut.[lindex $pair 0],xdut.[lindex $pair 1]))"
            }
            lappend lines "ac dec 10 1e6 1e11"
            lappend lines "let input_capacitance = imag(i(vkick) / v(inp)) / (2 * pi * real(frequency))"
            lappend lines "wrdata decide_gain.txt $gains input_capacitance"
            lappend lines "noise v(xdut.latch_input) vinp dec 20 1e3 1e11" "setplot noise1"
            lappend lines "wrdata amplify_noise.txt onoise_spectrum"
        }
        lappend lines ".endc" ".end"
        set deck [file join $dir noise_$phase.spice]
        spice::write_file $deck [join $lines \n]\n
        lappend decks $deck
    }
    return $decks
}

# Writes and runs the noise decks at the first shunt of noise_shunts whose
# operating points converge, and returns that shunt.
proc comparator::noise_runs {dir common} {
    variable noise_shunts
    set failures {}
    foreach shunt $noise_shunts {
        set results [run_decks [noise_decks $dir $common $shunt]]
        set failed [lsearch -all -inline -index 0 $results 0]
        if {[llength $failed] == 0} {
            return $shunt
        }
        lappend failures "$shunt: [lindex $failed 0 1]"
    }
    fail "no noise deck shunt gave an operating point: [join $failures {; }]"
}

# Input-referred noise powers (V^2) of the chain at the decision and of each
# storage pair. The chain's noise is referred by the gain to the latch input,
# each pair's by the gain to the drains that charge it, both read at 10 MHz,
# in the flat band between the hold resistors and the stages.
proc comparator::noise_parts {dir} {
    variable stores
    variable period
    set dt [expr {$period / 2}]
    set gains [spice::read_table [file join $dir decide_gain.txt]]
    set freqs [spice::column $gains frequency]
    set gain [value_near $freqs [spice::column $gains mag(v(xdut.latch_input))] 1e7]
    if {$gain <= 1} {fail "gain to the latch input is only $gain"}
    set capacitance [value_near $freqs [spice::column $gains input_capacitance] 1e7]
    if {$capacitance <= 0} {fail "the amplify phase shows no input capacitance"}

    set table [spice::read_table [file join $dir amplify_noise.txt]]
    set amplify [expr {[cds_power [spice::column $table frequency] [spice::column $table onoise_spectrum] $dt] / $gain ** 2}]
    set parts [dict create gain $gain capacitance $capacitance amplify $amplify]
    foreach {name pair} $stores {
        lassign $pair dp dm
        set drain_gain [value_near $freqs [spice::column $gains "mag(v(xdut.$dp,xdut.$dm))"] 1e7]
        if {$drain_gain <= 0} {fail "no gain to $dp"}
        set table [spice::read_table [file join $dir ${name}_noise.txt]]
        dict set parts $name [expr {[cds_power [spice::column $table frequency] [spice::column $table onoise_spectrum] $dt] / $drain_gain ** 2}]
    }
    return $parts
}

# RUNS
# Like spice::run_all, at most spice::job_limit at once, but a failed run
# gives {0 message} in its place instead of stopping the rest. The message
# quotes a "timestep too small" line from the log.
proc comparator::run_decks {decks} {
    set limit [spice::job_limit]
    set results {}
    for {set first 0} {$first < [llength $decks]} {incr first $limit} {
        set jobs [lmap deck [lrange $decks $first [expr {$first + $limit - 1}]] {spice::launch $deck}]
        foreach job $jobs {
            if {[catch {spice::finish $job} result]} {
                set log [dict get $job log]
                if {[file exists $log] && [regexp -line -nocase {^.*timestep too small.*$} [spice::read_file $log] line]} {
                    append result ": [string trim $line]"
                }
                lappend results [list 0 $result]
            } else {
                lappend results [list 1 $result]
            }
        }
    }
    return $results
}

# SEARCH BATCHES
# A job is {seed name common start}: the mismatch seed, a name for its files,
# the common mode and the first input difference, in volts. Steps are
# {first last} in LSB. Each job's deck lies in dir/seedN. A search that stops
# on "timestep too small" runs once more with its step capped at 10 ps
# everywhere, at about twice the cost, and a search whose bracket stays open
# runs again with the wide steps. The extra decks run in the first batch.
# Returns a dict: results (job to search result with its decisions and mean
# supply power), runs (the ngspice results, extra decks included), fine and
# wide (how many searches were run again).
proc comparator::searches {dir jobs lsb narrow wide {extra {}} {widest {}}} {
    set vdd [spice::vdd]
    set outcome [dict create results {} runs {} fine 0 wide 0]
    set steps $narrow
    set kind narrow
    set passes [list wide $wide]
    if {$widest ne {}} {
        lappend passes widest $widest
    }
    while {[llength $jobs] > 0} {
        set decks [lmap job $jobs {job_deck $dir $job $lsb $steps $kind 20e-12}]
        set results [run_decks [concat [lmap deck $decks {dict get $deck deck}] $extra]]
        foreach result [lrange $results [llength $jobs] end] {
            lassign $result ok value
            if {!$ok} {fail $value}
            dict lappend outcome runs $value
        }
        set extra {}
        set fine {}
        set finished {}
        foreach job $jobs deck $decks result [lrange $results 0 [expr {[llength $jobs] - 1}]] {
            lassign $result ok value
            if {$ok} {
                dict lappend outcome runs $value
                dict set finished $job $deck
            } elseif {[string match -nocase "*timestep too small*" $value]} {
                puts "[lrange $job 0 1]: stopped on its step, run again at 10 ps ([dict get $deck deck])"
                lappend fine $job
            } else {
                fail $value
            }
        }
        if {[llength $fine] > 0} {
            dict incr outcome fine [llength $fine]
            set again [lmap job $fine {job_deck $dir $job $lsb $steps ${kind}_fine 10e-12}]
            foreach value [spice::run_all [lmap deck $again {dict get $deck deck}]] {
                dict lappend outcome runs $value
            }
            foreach job $fine deck $again {
                dict set finished $job $deck
            }
        }
        set open {}
        foreach job $jobs {
            if {[catch {evaluate [dict get $finished $job] $vdd} value]} {
                if {[llength $passes] == 0} {fail "[lrange $job 0 1]: $value, also with $kind steps"}
                puts "[lrange $job 0 1]: $value; searching again with [lindex $passes 0] steps"
                lappend open $job
            } else {
                dict set outcome results $job $value
            }
        }
        dict incr outcome wide [llength $open]
        set jobs $open
        lassign $passes kind steps
        set passes [lrange $passes 2 end]
    }
    return $outcome
}

proc comparator::job_deck {dir job lsb steps kind max_step} {
    lassign $job seed name common start
    lassign $steps first last
    set moves [lmap step [comparator::steps [expr {$first * $lsb}] [expr {$last * $lsb}] 0.5] {format %.6g $step}]
    set folder [file join $dir seed$seed]
    return [search_deck [file join $folder search_${name}_$kind.spice] [spice::seeded_preamble $seed $folder] \
                $common $start $moves $max_step]
}

proc comparator::evaluate {deck vdd} {
    set table [spice::read_table [dict get $deck table]]
    set found [decisions $table [dict get $deck schedule] $vdd]
    set supply [measure::average_between [spice::column $table time] [spice::column $table i(vsupply)] \
                    2e-9 [expr {[dict get $deck stop] - 0.5e-9}]]
    return [dict merge [search_result $found] [dict create decisions $found power [expr {-$vdd * $supply}]]]
}

# DAC END POINTS
proc comparator::read_vdac {path codes} {
    set text [spice::read_file $path]
    set result {}
    foreach code $codes {
        dict set result $code [measure::printed_value $text vdac_$code]
    }
    return $result
}
