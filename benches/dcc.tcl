source [file join [file dirname [info script]] .. tcl spice.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl trim.tcl]

set dir [spice::run_dir]
set vdd [spice::vdd]
set corner [spice::corner]

# Output frequency and band of each corner's loop run.
set plan {
    typical {ghz 3.5 band 3}
    slow    {ghz 4.0 band 4}
    fast    {ghz 3.0 band 2}
}
if {![dict exists $plan $corner]} {
    return -code error "dcc: no frequency planned for corner '$corner'"
}
set frequency [expr {[dict get $plan $corner ghz] * 1e9}]
set band [dict get $plan $corner band]
set period [expr {1.0 / $frequency}]
set tref 4e-9
set seeds {1 2 3 4 5 6 7 8}
set harmonics 9

# The duty moves by 0.35 % for each picosecond of edge shift, and 3 ps steps
# agree with 0.5 ps steps within 0.04 % of duty.
set max_step 3p

# RING WAVEFORM
# The ring runs with its own buffer and the buffer's loads, from ideal bias
# currents and an ideal idac in place of the DAC. idac is rescaled until the
# ring is within 2 % of the corner's frequency, and the stimulus then plays the
# measured waveform at exactly that frequency. The ring has settled by 2 ns.
set ring_stop 3.5e-9
set ring_from 2.0e-9
set ring_step 2p
set ring_tolerance 0.02

proc write_deck {name lines} {
    set path [file join [spice::run_dir] $name.spice]
    spice::write_file $path [join $lines \n]\n
    return $path
}

# The buffer input carries its wire, and its output the div2 clock gates (a
# copy) and its wire.
proc clock_loads {plus minus} {
    return [list "Ndivider_p divider clk vdd vdd pmos_lvt l=20n nfin=2" \
                "Ndivider_n divider clk 0 0 nmos_lvt l=20n nfin=2" "Cdivider divider 0 1f" \
                "Cw_$plus $plus 0 {wire_cap}" "Cw_$minus $minus 0 {wire_cap}" "Cw_clk clk 0 {wire_cap}"]
}

proc ring_deck {name idac} {
    global band vdd ring_stop ring_step
    set lines [list "ring waveform, band $band, idac $idac A"]
    lappend lines [spice::preamble] ".include spice/vco.spice"
    lappend lines "Vsupply vdd 0 {vdd}" "Vlogic vlogic 0 {vdd}"
    lappend lines "Iidac 0 idac $idac" "Iib_vco 0 ib_vco 10u" "Iib_cml 0 ib_cml 10u"
    foreach line {band0 band1 band2 pd} level [list [expr {$band & 1}] [expr {($band >> 1) & 1}] [expr {($band >> 2) & 1}] 0] {
        lappend lines "V${line}_drive ${line}_drive 0 [expr {$level * $vdd}]"
        lappend lines "X$line 0 vlogic ${line}_drive $line BUFx2_ASAP7_75t_R"
    }
    lappend lines "Xvco idac band0 band1 band2 pd ib_vco ring_p ring_n vdd 0 vco"
    lappend lines "Vprobe_p ring_p buffer_p 0" "Vprobe_n ring_n buffer_n 0"
    lappend lines "Xbuffer buffer_p buffer_n pd ib_cml clk vdd 0 cml2cmos"
    lappend lines {*}[clock_loads buffer_p buffer_n]

    # copy of the dcc_trim input inverter
    lappend lines "Ntrim_p trim clk vdd vdd pmos_lvt l=20n nfin=4" "Ntrim_n trim clk 0 0 nmos_lvt l=20n nfin=3" "Ctrim trim 0 2f"

    lappend lines ".ic v(xvco.stage1_n)=[expr {$vdd / 2}]"
    lappend lines ".tran $ring_step $ring_stop 0 $ring_step"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "run"
    lappend lines [spice::statistics_lines]
    lappend lines "wrdata $name.txt v(ring_p) v(ring_n) i(vprobe_p) i(vprobe_n)"
    lappend lines ".endc" ".end"
    return [write_deck $name $lines]
}

set cpu 0.0
set points 0
proc account {result} {
    global cpu points
    set cpu [expr {$cpu + [dict get $result cpu]}]
    incr points [dict get $result points]
}

proc ring_run {name idac} {
    global dir
    account [spice::run [ring_deck $name $idac]]
    return [spice::read_table [file join $dir $name.txt]]
}

proc ring_edges {table} {
    global ring_from ring_stop
    set times [spice::column $table time]
    set difference [lmap p [spice::column $table v(ring_p)] n [spice::column $table v(ring_n)] {expr {$p - $n}}]
    lassign [measure::window $times $difference $ring_from $ring_stop] window_times window_difference
    return [measure::edges $window_times $window_difference 0 rise 0.05]
}

# The first retry scales idac by the frequency error, the next follow the
# secant through the last two runs in summed band current. A crossing can put
# the corner's frequency outside the planned band, so an idac beyond 20 to 80 uA
# moves the ring one band at a time, at the same summed current, until a band
# holds it.
proc summed_current {band idac} {
    return [expr {9e-6 + 3e-6 * $band + $idac / 10}]
}

set idac_low 20e-6
set idac_high 80e-6
set band_idac 30e-6                ;# one band step of 3 uA, as idac
set ring_tries 6
set tries {}
set idac 45e-6
for {set attempt 1} {1} {incr attempt} {
    set table [ring_run ring$attempt $idac]
    set rising [ring_edges $table]
    set measured [measure::frequency $rising]
    lappend tries [summed_current $band $idac] $measured
    if {abs($measured / $frequency - 1) < $ring_tolerance} {break}
    if {$attempt == $ring_tries} {
        return -code error "dcc: the ring runs at [format %.3f [expr {$measured / 1e9}]] GHz after $ring_tries tries"
    }
    if {$attempt == 1} {
        set idac [expr {$idac * $frequency / $measured}]
    } else {
        lassign [lrange $tries end-3 end] current0 f0 current1 f1
        set current [expr {$current1 + ($frequency - $f1) * ($current1 - $current0) / ($f1 - $f0)}]
        set idac [expr {10 * ($current - [summed_current $band 0])}]
    }
    while {$idac > $idac_high && $band < 7} {
        incr band
        set idac [expr {$idac - $band_idac}]
    }
    while {$idac < $idac_low && $band > 0} {
        incr band -1
        set idac [expr {$idac + $band_idac}]
    }
    if {$idac < $idac_low || $idac > $idac_high} {
        return -code error "dcc: band $band needs idac [format %.1f [expr {$idac * 1e6}]] uA for the corner's frequency"
    }
}

# STIMULUS
# The open-circuit voltage behind the source resistance is the node voltage
# plus the drop that the buffer's own input current makes, so the nominal
# buffer sees the measured node waveform. The resistance is the load of a
# stage at full current: vdd/2 over the tail current, eight times the summed
# band current.
set tail [expr {8 * [summed_current $band $idac]}]
set source_ohm [expr {$vdd / 2 / $tail}]
set ring_times [spice::column $table time]
set ring_start [lindex $rising 0]
set ring_end [lindex $rising end]
set measured_period [expr {1.0 / $measured}]
set series [dict create]
set fit_error 0.0
foreach side {p n} {
    set node [spice::column $table v(ring_$side)]
    set open [lmap v $node i [spice::column $table i(vprobe_$side)] {expr {$v + $source_ohm * $i}}]
    dict set series $side [trim::fourier $ring_times $open $ring_start $measured_period [expr {[llength $rising] - 1}] $harmonics]
    set fit_error [expr {max($fit_error, [trim::series_error [dict get $series $side] $ring_times $open $ring_start $measured_period])}]
}

set ring_node [spice::column $table v(ring_p)]
lassign [measure::window $ring_times $ring_node $ring_start $ring_end] -> window_node
set low [tcl::mathfunc::min {*}$window_node]
set high [tcl::mathfunc::max {*}$window_node]
set tenth [expr {$low + 0.1 * ($high - $low)}]
set ninth [expr {$low + 0.9 * ($high - $low)}]
spice::figure ring_ghz [format %.4f [expr {$measured / 1e9}]]
spice::figure ring_idac_ua [format %.2f [expr {$idac * 1e6}]]
spice::figure ring_band $band
spice::figure ring_low_mv [format %.1f [expr {1e3 * $low}]]
spice::figure ring_high_mv [format %.1f [expr {1e3 * $high}]]
spice::figure ring_common_mode_mv [format %.1f [expr {1e3 * [measure::window_mean $ring_times $ring_node $ring_start $ring_end]}]]
spice::figure ring_rise_ps [format %.1f [expr {1e12 * [measure::worst_transition $ring_times $ring_node $tenth $ninth rise 0]}]]
spice::figure ring_fall_ps [format %.1f [expr {1e12 * [measure::worst_transition $ring_times $ring_node $tenth $ninth fall 0]}]]
spice::figure source_ohm [format %.0f $source_ohm]
spice::figure stimulus_fit_mv [format %.2f [expr {1e3 * $fit_error}]]

# CHAIN DECK
# Each side of the ring is a series of sine sources behind the source
# resistance. Both start at a rising crossing of the pair, near their common
# mode, so the buffer's coupling capacitors start close to their charge.
#
# The coupling capacitors then settle from the operating point to their
# switching state in about 1.5 ns, and the duty at clk_out moves by up to 3 %
# over that time. Every mean is taken over two clock periods from 1.6 ns, and
# the duty over them must agree within 0.05 % with the duty over the two
# periods one period earlier. The reference is low (auto-zero) from the start,
# and comparator 2 decides on its falling edge at the end of that window, or
# at 2.1 ns if that is later, so that the reference can rise after time zero.
#
# The window start follows the coupling time constant (10 fF and 50 kOhm, 0.5 ns
# at nominal passives) and is never earlier than 1.6 ns. With slow passives on
# fast transistors at 0.665 V the duty still moved by 0.05 % a period at 1.6 ns,
# at a 0.5 ps step as at 3 ps, and settled within 0.02 % by 2.1 ns.
set coupling_scale [expr {max(1.0, [spice::env_value SIGNOFF_RES_SCALE] * [spice::env_value SIGNOFF_CAP_SCALE])}]
set window_start [expr {1.6e-9 * $coupling_scale}]
set window_end [expr {$window_start + 2 * $period}]
set settled_duty 0.05
set decision_time [expr {max($window_end, 2.1e-9)}]
set reference_rise [expr {$decision_time - $tref / 2}]
set read_time [expr {$decision_time + 0.35e-9}]
set nominal_stop [expr {$decision_time + 0.9e-9}]
set source_stepping ".option gminsteps=0"

proc ring_source {side} {
    global series frequency source_ohm
    set lines {}
    set node ring_${side}_source
    set amplitudes [dict get $series $side amplitudes]
    set k 1
    foreach amplitude $amplitudes phase [dict get $series $side phases] {
        set offset [expr {$k == 1 ? [dict get $series $side mean] : 0}]
        set next [expr {$k == [llength $amplitudes] ? 0 : "ring_${side}_harmonic$k"}]
        lappend lines [format "Vring_%s%d %s %s SIN(%.7g %.7g %.10g 0 0 %.7g)" $side $k $node $next \
                           $offset $amplitude [expr {$k * $frequency}] $phase]
        set node $next
        incr k
    }
    lappend lines [format "Rsource_%s ring_%s_source ring_%s %.6g" $side $side $side $source_ohm]
    return $lines
}

proc chain_circuit {preamble code} {
    global reference_rise tref
    set lines [list $preamble]
    lappend lines "Vsupply vdd 0 {vdd}" "Vlogic vlogic 0 {vdd}"
    lappend lines {*}[ring_source p] {*}[ring_source n]

    # Comparator 2 takes its 10 uA from an ideal source, and the buffer's
    # unused bias input is left to its own diode.
    lappend lines "Iib_cmp2 0 ib_cmp2 10u" "Cw_ib_cmp2 ib_cmp2 0 {wire_cap}" "Cw_ib_cml ib_cml 0 {wire_cap}"

    # static lines share one kit buffer for each level
    lappend lines "Vlow_drive low_drive 0 0" "Xlow 0 vlogic low_drive logic_low BUFx2_ASAP7_75t_R"
    lappend lines "Vhigh_drive high_drive 0 {vdd}" "Xhigh 0 vlogic high_drive logic_high BUFx2_ASAP7_75t_R"
    lappend lines "Cw_logic_low logic_low 0 {wire_cap}" "Cw_logic_high logic_high 0 {wire_cap}"
    set trim [lmap k {0 1 2 3 4} {expr {($code >> $k) & 1 ? "logic_high" : "logic_low"}}]
    set high [expr {$tref / 2 - 20e-12}]
    lappend lines "Vref_drive ref_drive 0 PULSE(0 {vdd} $reference_rise 20p 20p $high $tref)"
    lappend lines "Xref 0 vlogic ref_drive ref BUFx2_ASAP7_75t_R" "Cw_ref ref 0 {wire_cap}"

    # chain
    lappend lines "Xbuffer ring_p ring_n logic_low ib_cml clk vdd 0 cml2cmos"
    lappend lines {*}[clock_loads ring_p ring_n]
    lappend lines "Xdcc clk [join $trim] logic_low clk_out vdd 0 dcc_trim"
    lappend lines "Cload clk_out 0 20f" "Cw_clk_out clk_out 0 {wire_cap}"
    lappend lines "Xdetector clk_out logic_low detp detn vdd 0 duty_detector"
    lappend lines "Cw_detp detp 0 {wire_cap}" "Cw_detn detn 0 {wire_cap}"
    lappend lines "Vprobe_p detp compare_p 0" "Vprobe_n detn compare_n 0"
    lappend lines "Xduty compare_p compare_n ref logic_high logic_low ib_cmp2 q2 vdd 0 comparator"
    lappend lines "Xq2 0 vlogic q2 q2_buffered BUFx2_ASAP7_75t_R" "Cw_q2 q2 0 {wire_cap}" "Cw_q2_buffered q2_buffered 0 {wire_cap}"
    return $lines
}

# A die is a preamble, with or without mismatch, and the reset level vb of
# comparator 2's first stage on that die.
proc chain_deck {name die code start stop} {
    global max_step source_stepping decision_time
    set lines [list "duty corrector and trim search, $name"]
    lappend lines {*}[chain_circuit [dict get $die preamble] $code]

    # Both latches of comparator 2 sit balanced in the operating point, which
    # then took up to 2,600 iterations of gmin stepping and failed on some
    # seeds. Holding q2 low there settles the output latch, and source
    # stepping with a 10 GOhm shunt on every node finds the point in a few
    # hundred iterations. A deck on which it fails is repeated with gmin
    # stepping (chain_runs). The trtol of 1 in place of 7 costs no points and
    # shrinks the step ahead of the decision.
    lappend lines ".option rshunt=1e10 trtol=1" $source_stepping
    set initial [format "v(detp)=%.7f v(detn)=%.7f v(q2)=0" {*}$start]

    # The first-stage gates of comparator 2 float in auto-zero, and only a
    # pulse after each falling edge resets them to vb. Without a start at vb
    # the shunt left them near 0 V in the operating point, and their first
    # reset took 20 fC from detn, which the run then read as part of every
    # cycle.
    if {[dict exists $die bias]} {
        foreach gate {gate1_plus gate1_minus} {
            append initial [format " v(xduty.%s)=%.7f" $gate [dict get $die bias]]
        }
    }
    lappend lines ".ic $initial"

    # Comparator 2 regenerates within about 90 ps of the falling reference
    # edge. A step over 2.5 ps there can let the latch fall the wrong way or stop
    # the run, so a dummy source puts a breakpoint every 2.5 ps across it. The
    # first step after each breakpoint is a backward Euler step, which cut the
    # duty of a clock period inside that span by 0.09 %, so every mean ends
    # before it.
    set points {0 0}
    for {set index 0} {$index <= 32} {incr index} {
        lappend points [format %.6e [expr {$decision_time + 10e-12 + $index * 2.5e-12}]] [expr {$index % 2}]
    }
    lappend lines "Vstrobe strobe 0 PWL([join $points])" "Rstrobe strobe 0 1k"
    lappend lines ".tran 1p $stop 0 $max_step"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "run"
    lappend lines [spice::statistics_lines]
    foreach side {direct inverse} {
        lappend lines "let ${side}_ohm = @r.xdetector.r$side\[resistance\]" "print ${side}_ohm"
    }
    lappend lines "wrdata $name.txt v(clk_out) v(detp) v(detn) v(xdetector.direct) v(xdetector.inverse) i(vprobe_p) i(vprobe_n) v(q2) v(ring_p) v(xduty.vb) v(xduty.reset1)"
    lappend lines ".endc" ".end"
    return [write_deck $name $lines]
}

# RUN READING
# Means are taken over whole clock periods, because the ripple sits at a fixed
# clock phase. Comparator 2's charge is summed over the whole run, which starts
# in auto-zero and ends after the gate reset that follows the decision, so it
# holds one whole cycle. A run fails unless the reset ended at least 50 ps
# before its end.
set reset_clearance 50e-12
proc window_duty {name times clock} {
    global vdd window_start window_end period settled_duty
    set duties [lmap {from to} [list [expr {$window_start - $period}] [expr {$window_end - $period}] $window_start $window_end] {
        measure::duty_between $times $clock [expr {$vdd / 2}] $from $to
    }]
    if {abs([lindex $duties 1] - [lindex $duties 0]) > $settled_duty} {
        return -code error "dcc: $name has not settled, its duty moves from [lindex $duties 0] to [lindex $duties 1] %"
    }
    return [lindex $duties 1]
}

proc read_run {name result stop} {
    global dir vdd window_start window_end read_time tref reset_clearance decision_time
    account $result
    set log [dict get $result log]
    set table [spice::read_table [file join $dir $name.txt]]
    set times [spice::column $table time]
    set reading [dict create table $table]

    # The table prints time to ten digits, so its last sample can fall just
    # short of the stop time.
    set last [lindex $times end]
    if {$last < $stop - 1e-12} {
        return -code error "dcc: $name ends at $last s, before its stop time"
    }
    dict set reading duty [window_duty $name $times [spice::column $table v(clk_out)]]
    set resets [measure::edges $times [spice::column $table v(xduty.reset1)] [expr {$vdd / 2}] fall]
    set reset_end [lindex [lmap t $resets {expr {$t > $decision_time ? $t : [continue]}}] 0]
    if {$reset_end eq "" || $reset_end > $last - $reset_clearance} {
        return -code error "dcc: the gate reset of comparator 2 has not ended 50 ps before the end of $name"
    }
    foreach side {p n} node {detp detn} gate {direct inverse} {
        set charge [expr {[measure::average_between $times [spice::column $table i(vprobe_$side)] 0 $last] * $last}]
        set resistance [measure::printed_value $log ${gate}_ohm]
        set gate_mean [measure::average_between $times [spice::column $table v(xdetector.$gate)] $window_start $window_end]
        dict set reading settled $side [trim::settled_level $gate_mean [expr {-$charge}] $resistance $tref]
        dict set reading mean $side [measure::average_between $times [spice::column $table v($node)] $window_start $window_end]
    }
    dict set reading error [trim::modes {*}[lmap side {p n} {expr {[dict get $reading mean $side] - [dict get $reading settled $side]}}]]
    dict set reading decision [trim::decision $times [spice::column $table v(q2)] $read_time $vdd]
    dict set reading reset_end $reset_end
    return $reading
}

# Runs decks in batches of spice::job_limit and returns their results. A deck
# whose operating point fails is run again without the source stepping option,
# and then also at 1 GOhm on every node. Any other failure, or a third one,
# stops the bench.
# At slow transistors, -20 C and fast passives two decks of seed 1 found no
# operating point with either stepping, singular at comparator 2's output
# latch, and both ran at 1 GOhm. That shunt moves the detector levels and the
# floating gates of comparator 2 by some 20 uV over a run.
set retries 0
set shunt_retries 0
proc chain_runs {paths} {
    global source_stepping retries shunt_retries cpu
    set limit [spice::job_limit]
    set results {}
    for {set first 0} {$first < [llength $paths]} {incr first $limit} {
        set batch [lrange $paths $first [expr {$first + $limit - 1}]]
        set jobs [lmap path $batch {spice::launch $path}]
        foreach job $jobs path $batch {
            set fallbacks [list $source_stepping "* $source_stepping, off after a failed operating point" retries \
                               "rshunt=1e10" "rshunt=1e9" shunt_retries]
            while {[catch {spice::finish $job} result]} {
                if {[regexp {cpu ([0-9.]+) ([0-9.]+)} [spice::read_file [dict get $job timing]] -> user system]} {
                    set cpu [expr {$cpu + $user + $system}]
                }
                set log [spice::read_file [dict get $job log]]
                if {![string match "*operating point could not be simulated*" $log] || [llength $fallbacks] == 0} {
                    return -code error $result
                }
                set fallbacks [lassign $fallbacks from to counter]
                set text [spice::read_file $path]
                if {[string first $from $text] < 0} {
                    return -code error $result
                }
                spice::write_file $path [string map [list $from $to] $text]
                incr $counter
                set job [spice::launch $path]
            }
            lappend results $result
        }
    }
    return $results
}

proc run_decks {decks stop} {
    set results [chain_runs [dict values $decks]]
    set readings [dict create]
    foreach name [dict keys $decks] result $results {
        dict set readings $name [read_run $name $result $stop]
    }
    return $readings
}

proc settled_levels {reading} {
    return [list [dict get $reading settled p] [dict get $reading settled n]]
}

# From a run and its start, the start that would have settled it and the
# offset between the settled levels and that start, in modes.
proc settled_start {reading start slopes} {
    set restart [lmap begin [trim::modes {*}$start] error [dict get $reading error] slope $slopes {
        trim::next_start $begin $error $slope
    }]
    set offset [lmap level [trim::modes {*}[settled_levels $reading]] begin $restart {expr {$level - $begin}}]
    return [list $restart $offset]
}

# COMPARATOR 2 RESET LEVEL
# A run of 1 ps at code 16 gives each die's vb at its operating point.
proc with_bias {dies} {
    global dir vdd
    set decks [dict create]
    dict for {name die} $dies {
        dict set decks bias_$name [chain_deck bias_$name $die 16 [list [expr {$vdd / 2}] [expr {$vdd / 2}]] 1e-12]
    }
    foreach {deck path} $decks result [chain_runs [dict values $decks]] {
        account $result
        regexp {^bias_(.+)$} $deck -> name
        set level [lindex [spice::column [spice::read_table [file join $dir $deck.txt]] v(xduty.vb)] 0]
        measure::check_numbers [list $level] "vb of $name"
        dict set dies $name bias $level
    }
    return $dies
}

# NOMINAL CHAIN
# Three codes without mismatch give the curve that the seeds' first starts
# are read from, the nominal duty, and a check that the buffer input follows
# the measured ring.
set nominal_codes {8 16 24}
set nominal_start [list [expr {$vdd / 2}] [expr {$vdd / 2}]]
set dies [dict create nominal [dict create preamble [spice::preamble]]]
foreach seed $seeds {
    dict set dies seed$seed preamble [spice::seeded_preamble $seed [file join $dir seed$seed]]
}
set dies [with_bias $dies]
set decks [dict create]
foreach code $nominal_codes {
    dict set decks nominal_t$code [chain_deck nominal_t$code [dict get $dies nominal] $code $nominal_start $nominal_stop]
}
set readings [run_decks $decks $nominal_stop]
set nominal_levels [dict create p {} n {}]
foreach code $nominal_codes {
    lassign [settled_levels [dict get $readings nominal_t$code]] plus minus
    dict set nominal_levels p $code $plus
    dict set nominal_levels n $code $minus
}
lassign [settled_start [dict get $readings nominal_t16] $nominal_start {1 1}] -> nominal_offset

# The nominal runs last 0.9 ns past the decision. Mismatch moved the end of
# the gate reset by up to 12 % at slow, so the seeds' runs end at 1.2 times the
# nominal delay plus the clearance.
set reset_delay [expr {[tcl::mathfunc::max {*}[lmap code $nominal_codes {dict get $readings nominal_t$code reset_end}]] - $decision_time}]
set chain_stop [expr {$decision_time + 1.2 * $reset_delay + $reset_clearance}]
spice::figure reset_delay_ps [format %.1f [expr {1e12 * $reset_delay}]]
set table [dict get $readings nominal_t16 table]
set stimulus_error [trim::waveform_difference [spice::column $table time] [spice::column $table v(ring_p)] \
                        [expr {(ceil($window_end / $period) - 2) * $period}] $period $ring_times $ring_node $ring_start $measured_period]
spice::figure stimulus_error_mv [format %.2f [expr {1e3 * $stimulus_error}]]
spice::figure nominal_duty_pct [format %.3f [dict get $readings nominal_t16 duty]]

# TRIM SEARCH
# Every seed starts each step with its detector settled at the tested code, in
# place of the wait of one detector settling time. A real wait leaves about
# 1 % of the step's change, some 0.4 mV after the 8-code step and 0.1 mV or
# less on the last two. A start within 0.5 mV of the settled difference (0.04 %
# of duty) counts as settled. A start that misses the settled levels is run
# again from the levels that its run gives, unless the decision cannot depend
# on the miss.
# To make that likely, the first start of a code whose settled difference is
# expected more than 8 mV from comparator 2's threshold is moved 4 mV towards
# it, so that the expected decision holds whatever the miss.
set difference_tolerance 0.5e-3
set common_tolerance 2e-3
set margin 4e-3
set least_move 0.5e-3
set most_passes 4
set runs 0
set shared_slopes {1 1}
set search_log [open [file join $dir search.txt] w]
set state [dict create]
foreach seed $seeds {
    dict set state $seed [dict create die [dict get $dies seed$seed] result 0 \
                              levels [dict create p {} n {}] offset $nominal_offset slopes {} \
                              below {} above {} duties {}]
}

# A seed uses the latest slopes that any seed measured until it has its own.
proc seed_slopes {seed} {
    global state shared_slopes
    set slopes [dict get $state $seed slopes]
    return [expr {[llength $slopes] ? $slopes : $shared_slopes}]
}

# Start in modes that should settle at code, from the predicted levels less
# the seed's latest offset.
proc target_start {seed code} {
    global state nominal_levels
    set predicted [lmap side {p n} {
        trim::predicted_level $code [dict get $state $seed levels $side] [dict get $nominal_levels $side]
    }]
    return [lmap level [trim::modes {*}$predicted] offset [dict get $state $seed offset] {expr {$level - $offset}}]
}

for {set bit 4} {$bit >= 0} {incr bit -1} {
    set pending [dict create]
    foreach seed $seeds {
        set code [trim::tested_code [dict get $state $seed result] $bit]
        lassign [target_start $seed $code] common difference
        set threshold [trim::threshold [dict get $state $seed below] [dict get $state $seed above]]
        set shift [trim::start_shift [expr {$difference + [lindex [dict get $state $seed offset] 1]}] $threshold $margin]
        dict set pending $seed [dict create code $code start [trim::sides $common [expr {$difference + $shift}]] previous {}]
    }
    for {set pass 1} {[dict size $pending] > 0} {incr pass} {
        if {$pass > $most_passes} {
            return -code error "dcc: seeds [join [dict keys $pending] {, }] found no settled start for bit $bit in $most_passes runs"
        }
        set decks [dict create]
        dict for {seed job} $pending {
            set name seed${seed}_bit${bit}_pass$pass
            dict set decks $name [chain_deck $name [dict get $state $seed die] [dict get $job code] [dict get $job start] $chain_stop]
        }
        set readings [run_decks $decks $chain_stop]
        incr runs [dict size $decks]

        dict for {seed job} $pending {
            set code [dict get $job code]
            set reading [dict get $readings seed${seed}_bit${bit}_pass$pass]
            lassign [settled_levels $reading] plus minus
            dict set state $seed levels p $code $plus
            dict set state $seed levels n $code $minus
            dict set state $seed duties $code [dict get $reading duty]

            # a second run of the code measures the slopes
            set modes [trim::modes {*}[dict get $job start]]
            set error [dict get $reading error]
            if {[llength [dict get $job previous]] > 0} {
                lassign [dict get $job previous] previous_modes previous_error
                set slopes [lmap slope [seed_slopes $seed] start1 $previous_modes error1 $previous_error start2 $modes error2 $error {
                    trim::updated_slope $slope $start1 $error1 $start2 $error2 $least_move
                }]
                dict set state $seed slopes $slopes
                set shared_slopes $slopes
            }
            lassign [settled_start $reading [dict get $job start] [seed_slopes $seed]] restart offset
            dict set state $seed offset $offset

            lassign $error common_error difference_error
            set decision [dict get $reading decision]
            puts $search_log [format "seed %d bit %d pass %d code %d duty %.3f common_error_mv %.3f difference_error_mv %.3f q2 %d settled_difference_mv %.3f" \
                                  $seed $bit $pass $code [dict get $reading duty] [expr {1e3 * $common_error}] \
                                  [expr {1e3 * $difference_error}] $decision [expr {1e3 * ($plus - $minus)}]]
            if {[trim::accepted $difference_error $common_error $decision $difference_tolerance $common_tolerance]} {
                dict lappend state $seed [expr {$decision ? "above" : "below"}] [expr {$plus - $minus}]
                dict set state $seed result [trim::kept_code $code $bit $decision]
                dict unset pending $seed
            } else {
                dict set pending $seed [dict create code $code start [trim::sides {*}$restart] previous [list $modes $error]]
            }
        }
    }
}

close $search_log

# DUTY AFTER TRIM
# A final code that no step ran gets a short run of its own.
set decks [dict create]
foreach seed $seeds {
    set code [dict get $state $seed result]
    if {![dict exists $state $seed duties $code]} {
        dict set decks seed${seed}_final [chain_deck seed${seed}_final [dict get $state $seed die] $code \
                                              [trim::sides {*}[target_start $seed $code]] [expr {$window_end + 10e-12}]]
    }
}
foreach name [dict keys $decks] result [chain_runs [dict values $decks]] {
    account $result
    regexp {^seed([0-9]+)_final$} $name -> seed
    set table [spice::read_table [file join $dir $name.txt]]
    dict set state $seed duties [dict get $state $seed result] [window_duty $name [spice::column $table time] [spice::column $table v(clk_out)]]
}
incr runs [dict size $decks]

# FIGURES
set duties {}
set errors {}
foreach seed $seeds {
    set code [dict get $state $seed result]
    set duty [dict get $state $seed duties $code]
    set error [expr {[dict get $state $seed duties 16] - 50}]
    spice::figure duty_pct_seed$seed [format %.3f $duty]
    spice::figure pretrim_error_pct_seed$seed [format %.3f $error]
    spice::figure trim_code_seed$seed $code
    lappend duties $duty
    lappend errors $error
}
spice::figure duty_pct [format %.3f [trim::farthest $duties 50]]
spice::figure pretrim_error_pct [format %.3f [trim::farthest $errors 0]]
spice::figure chain_runs $runs
spice::figure gmin_reruns $retries
spice::figure shunt_reruns $shunt_retries
spice::figure transient_points $points
spice::figure cpu_s [format %.1f $cpu]
