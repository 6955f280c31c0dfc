set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
source [file join $here .. tcl measure.tcl]

# CORNER PLAN
# Output frequency, divider setting and preset band for each corner's loop run.
set plan {
    typical {ghz 3.5 nsel 1 n 14 band 3 icp 1}
    slow    {ghz 4.0 nsel 2 n 16 band 4 icp 1}
    fast    {ghz 3.0 nsel 0 n 12 band 2 icp 1}
}
set corner [spice::corner]
if {![dict exists $plan $corner]} {
    puts stderr "loop: no plan for corner '$corner'"
    exit 1
}
set target [dict get $plan $corner]
set n [dict get $target n]
set ghz [dict get $target ghz]
set tref 4e-9
set tring [expr {1e-9 / $ghz}]

# RUN TIMING
set reset_release 2.1e-9          ;# the first ref edge always comes at least 0.3 ns later
set prerun_stop 14e-9
set settle_cycles 60
set locked_cycles 25
set sign_cycles 4
set window 32
set start_error 40e-12
set sign_error 10e-12

# Blocks that GIGA_MODELS names run as behavioural stand-ins, for bring-up.
set swaps {}
if {[info exists env(GIGA_MODELS)]} {
    set swaps [regexp -all -inline {\S+} $env(GIGA_MODELS)]
}

set dir [spice::run_dir]
set root [file normalize [file join $here ..]]
set vvp [file join $root build cosim logic.vvp]
if {![file exists $vvp]} {
    puts stderr "loop: $vvp is missing: run make cosim"
    exit 1
}
set statistics {}

# DECK
proc core_netlist {swaps} {
    global root
    set text [spice::read_file [file join $root spice pll_core.spice]]
    set text [regsub -all {\n\+} $text " "]
    foreach block $swaps {
        set text [regsub -all -line "^(x\\S+ .* )${block}\$" $text "\\1${block}_model"]
    }
    return $text
}

proc write_deck {name options} {
    global dir root vvp n tref tring swaps reset_release
    set code [dict get $options code]
    set band [dict get $options band]
    set track [dict get $options track]
    set start [dict get $options start]
    set delay [dict get $options ref_delay]
    set stop [dict get $options stop]
    set steps [dict get $options steps_per_cycle]
    set tmax [expr {$tring / $steps}]
    set nsel [dict get $options nsel]
    set icp [dict get $options icp]

    set core [file join $dir core_$name.spice]
    spice::write_file $core [core_netlist $swaps]

    set lines [list "giga-retain closed loop, $name"]
    lappend lines [spice::preamble]
    if {[llength $swaps] > 0} {
        lappend lines ".param div_n=$n"
        lappend lines ".param dac_v0=0.18 dac_vlsb=0.2346m dac_i0=30u dac_ilsb=39.1n"
        lappend lines ".param vco_f0=[expr {1.0 / $tring}] vco_i0=50u vco_kf=1.43e13 vco_vcm=0.55 vco_swing=0.3"
        lappend lines ".include [file join $root benches fixtures behavioural.spice]"
    }
    foreach block {dac vco divider} {
        if {$block ni $swaps} {
            lappend lines ".include [file join $root spice $block.spice]"
        }
    }
    foreach file {logic.spice giga_retain.spice} {
        lappend lines ".include [file join $root spice $file]"
    }
    lappend lines ".include $core"
    set arguments [list $vvp +band=$band +code=$code +trim=16 +icp=$icp +nsel=$nsel \
                       +gear=0 +track=$track +start=$start]
    set quoted [join [lmap argument $arguments {string cat \" $argument \"}] " "]
    lappend lines ".model giga_logic d_cosim simulation=\"ivlng\" sim_args=\[$quoted\] delay=1p"
    lappend lines "Vdd vdd 0 {vdd}"
    lappend lines "Iref vdd iref DC 10u"
    set edge 15e-12
    set high [expr {$tref / 2 - $edge}]
    lappend lines "Vref ref_source 0 PULSE(0 {vdd} $delay $edge $edge $high $tref)"
    lappend lines "xref_driver 0 vdd ref_source ref BUFx2_ASAP7_75t_R"
    lappend lines "Vreset reset_source 0 PWL(0 0 $reset_release 0 [expr {$reset_release + $edge}] {vdd})"
    lappend lines "xreset_driver 0 vdd reset_source rst_n BUFx2_ASAP7_75t_R"
    lappend lines "Vstrobe strobe 0 PWL([strobe_points $delay $stop])" "Rstrobe strobe 0 1k"
    lappend lines "xpll ref iref rst_n clk_out vdd 0 giga_retain"
    lappend lines "Cload clk_out 0 20f"
    # A 10 GOhm shunt on every node lets the operating point converge with the
    # capacitor-coupled nodes of the comparators and the CML-to-CMOS buffer.
    lappend lines ".option klu rshunt=1e10"
    if {[dict exists $options nodeset]} {
        lappend lines {*}[dict get $options nodeset]
    }
    # C1 is charged to the wanted vf by a 1 S source that acts only before the
    # reset release. An .ic on vf can make the operating point fail, because the
    # comparator latch must then flip against the shared nodeset, so the source
    # is also off at time zero.
    if {[dict exists $options vf]} {
        set level [dict get $options vf]
        set until [expr {$reset_release - 0.3e-9}]
        foreach node {xpll.xcore.vf xpll.xcore.xfilter.zero} label {vf zero} {
            lappend lines "Bcharge_$label 0 $node I = (time > 0 && time < $until) ? 1.0 * ($level - V($node)) : 0"
        }
    }
    foreach node [dict get $options kick] {
        lappend lines "Ikick 0 $node PULSE(0 20u 10p 5p 5p 30p 1)"
    }
    if {[dict exists $options operating_point]} {
        # Both comparators' output latches balance at their metastable point in
        # the operating point, and a later resolution can stop a run with
        # "timestep too small" at the bridge into the logic. A pull-up on qb in
        # this run alone settles each latch with q low, and every run then starts
        # Newton from that state.
        foreach comparator {xtrack xduty} {
            lappend lines "Rsettle_$comparator vdd xpll.xcore.$comparator.qb 1meg"
        }
        lappend lines ".control" "op" "set width=300" "print all > [dict get $options operating_point]" \
            ".endc" ".end"
        set deck [file join $dir $name.cir]
        spice::write_file $deck [join $lines \n]
        return $deck
    }
    set saved {ref xpll.xcore.fb clk_out xpll.xcore.clk xpll.xcore.vf xpll.xcore.vdac}
    foreach line [code_lines] {
        lappend saved xpll.$line
    }
    lappend lines ".save [join [lmap node $saved {string cat v( $node )}] { }]"
    lappend lines ".tran [expr {$tmax / 4}] $stop 0 $tmax"
    # XSPICE bridges make ngspice cut trtol from 7 to 1 for the whole circuit,
    # which adds a third more steps. The transistor blocks need no such margin,
    # but the step-like behavioural stand-ins do.
    lappend lines ".control"
    if {[llength $swaps] == 0} {
        lappend lines "set xtrtol=7"
    }
    lappend lines "run" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"
    lappend lines "wrdata [file join $dir $name.txt] [join [lmap node $saved {string cat v( $node )}] { }]"
    lappend lines [spice::statistics_lines] ".endc" ".end"
    set deck [file join $dir $name.cir]
    spice::write_file $deck [join $lines \n]
    return $deck
}

# The comparators regenerate within about 100 ps of the falling ref edge. A
# step over 2.5 ps there can make a latch fall the wrong way without any error,
# or stop the run with "timestep too small", so a dummy source puts a breakpoint
# every 2.5 ps across that window.
proc strobe_points {delay stop} {
    global tref
    set rows {"0 0"}
    for {set fall [expr {$delay + $tref / 2}]} {$fall < $stop} {set fall [expr {$fall + $tref}]} {
        set points {}
        for {set index 0} {$index <= 44} {incr index} {
            lappend points [format %.6e [expr {$fall + 10e-12 + $index * 2.5e-12}]] [expr {$index % 2}]
        }
        lappend rows [join $points " "]
    }
    return [join $rows "\n+ "]
}

proc code_lines {} {
    set names {row0 row1 row2 row3}
    foreach index {0 1 2 3 4 5 6 7} { lappend names col$index }
    foreach index {0 1 2 3 4} { lappend names lsb$index }
    return $names
}

# Starts the named decks, one ngspice process each, and returns a job for
# each in the same order. The bench goes on while they run.
proc launch {runs} {
    set jobs {}
    foreach {name options} $runs {
        lappend jobs [dict create name $name options $options \
                          job [spice::launch [write_deck $name $options]]]
    }
    return $jobs
}

# Waits for jobs of launch and returns their waveform tables in the same order.
proc collect {jobs} {
    global statistics dir
    set tables {}
    foreach job $jobs {
        set name [dict get $job name]
        set result [spice::finish [dict get $job job]]
        lappend statistics $name [dict get $result points] [dict get $result cpu]
        if {![dict exists [dict get $job options] operating_point]} {
            lappend tables [spice::read_table [file join $dir $name.txt]]
        }
    }
    return $tables
}

proc simulate {runs} {
    return [collect [launch $runs]]
}

# WAVEFORM READING
proc edges_of {table node {direction rise}} {
    set times [spice::column $table time]
    set values [spice::column $table v($node)]
    return [measure::edges $times $values [expr {[spice::vdd] / 2}] $direction 0.05]
}

proc codes_at {table times} {
    set columns {}
    foreach line [code_lines] {
        lappend columns [measure::sample_levels [spice::column $table time] \
                             [spice::column $table v(xpll.$line)] $times [expr {[spice::vdd] / 2}]]
    }
    set codes {}
    for {set index 0} {$index < [llength $times]} {incr index} {
        lappend codes [measure::code_from_lines [lmap column $columns {lindex $column $index}]]
    }
    return $codes
}

proc average_between {table node from to} {
    return [measure::average_between [spice::column $table time] [spice::column $table v($node)] $from $to]
}

# The ring sits at its balanced DC point until a 20 uA, 30 ps pulse into one
# stage pushes it off. An .ic on that node would move the operating point away
# from the shared nodeset, and Newton then fails on some runs.
proc ring_kick {} {
    global swaps
    if {"vco" in $swaps} {
        return {}
    }
    return xpll.xcore.xvco.stage1_n
}

proc from_time {times start} {
    set kept {}
    foreach time $times {
        if {$time >= $start} {
            lappend kept $time
        }
    }
    return $kept
}

# Every run starts Newton from one operating point, found once with the ref at
# rest and the pump disabled. The bridges drive every logic line low until the
# logic's first event, so this point has code 0 and the divider out of reset.
# The runs differ from it only in sources that are off at time zero, so Newton
# starts next to their solution.
proc operating_point {band} {
    global dir target
    set file [file join $dir operating_point.txt]
    set options [dict create code 512 band $band track 0 start 1 ref_delay [open_ref_delay] stop 1e-9 \
                     steps_per_cycle 50 nsel [dict get $target nsel] icp [dict get $target icp] kick {} \
                     operating_point $file]
    simulate [list operating_point $options]
    set lines {}
    foreach line [split [spice::read_file $file] \n] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> node value] && ![string match *#* $node]
            && ![string match i(* $node]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                return -code error "the operating point gives $node = $value"
            }
            lappend lines ".nodeset v($node)=$value"
        }
    }
    if {[llength $lines] < 100} {
        return -code error "the operating point printed only [llength $lines] node voltages"
    }
    return $lines
}

proc open_ref_delay {} {
    global reset_release
    return [expr {$reset_release + 0.4e-9}]
}

# The open runs hold vf at a given level: the pump is off, so C1 keeps its
# start value. The comparator's auto-zero switches pull vdac a few percent of
# the way towards vf, so vdac is read with vf near the code's own voltage.
proc open_options {code band stop vf {steps 50}} {
    global target nodeset
    return [dict create code $code band $band track 0 start 1 ref_delay [open_ref_delay] stop $stop \
                steps_per_cycle $steps nsel [dict get $target nsel] icp [dict get $target icp] \
                kick [ring_kick] nodeset $nodeset vf $vf]
}

# Frequency of the ring's CMOS clock over the second half of an open-loop run.
proc ring_frequency {table} {
    global prerun_stop
    return [measure::frequency [from_time [edges_of $table xpll.xcore.clk] [expr {$prerun_stop / 2}]]]
}

# The ref is aligned to an fb edge of the open run, whose code leaves the reset
# value of 512 at the first ref edge (see measure::ref_alignment).
proc alignment {table error ratio} {
    global tref reset_release
    set fb_edges [from_time [edges_of $table xpll.xcore.fb] $reset_release]
    set lag [expr {[lindex [edges_of $table ref] 0] - [open_ref_delay]}]
    if {$lag < 0 || $lag > 0.2e-9} {
        return -code error "the ref driver's delay reads [expr {$lag * 1e12}] ps"
    }
    return [measure::ref_alignment $fb_edges $error $lag [expr {$reset_release + 0.3e-9}] $tref \
                [open_ref_delay] $ratio]
}

proc closed_options {code band vf align stop steps} {
    global target nodeset
    return [dict create code $code band $band track 1 start [dict get $align start] \
                ref_delay [dict get $align ref_delay] stop $stop steps_per_cycle $steps \
                nsel [dict get $target nsel] icp [dict get $target icp] vf $vf kick [ring_kick] \
                nodeset $nodeset]
}

proc errors_after {table from} {
    set ref [from_time [edges_of $table ref] [expr {$from - 1e-12}]]
    return [measure::phase_errors $ref [edges_of $table xpll.xcore.fb]]
}

# GAIN FIT
# Two codes at the planned band give the gain and the code of the target; a
# target beyond the band's middle three quarters moves the fit one band over.
set band [dict get $target band]
set nodeset [operating_point $band]
set fit_low 384
set fit_high 640
set fit_vf 0.3                    ;# near vdac at mid code: the plan's range is 0.2 to 0.43 V
for {set attempt 0} {$attempt < 3} {incr attempt} {
    set tables [simulate [list fit_b${band}_$fit_low [open_options $fit_low $band $prerun_stop $fit_vf] \
                              fit_b${band}_$fit_high [open_options $fit_high $band $prerun_stop $fit_vf]]]
    set low [ring_frequency [lindex $tables 0]]
    set high [ring_frequency [lindex $tables 1]]
    set vdac_low [average_between [lindex $tables 0] xpll.xcore.vdac [expr {$prerun_stop / 2}] $prerun_stop]
    set vdac_high [average_between [lindex $tables 1] xpll.xcore.vdac [expr {$prerun_stop / 2}] $prerun_stop]
    set hz_per_lsb [expr {($high - $low) / ($fit_high - $fit_low)}]
    if {$hz_per_lsb <= 0} {
        puts stderr "loop: the ring does not speed up with the code ($hz_per_lsb Hz per LSB)"
        exit 1
    }
    set preset [expr {int(round($fit_low + ($ghz * 1e9 - $low) / $hz_per_lsb))}]
    if {$preset < 128 && $band > 0} {
        incr band -1
    } elseif {$preset > 895 && $band < 7} {
        incr band
    } else {
        break
    }
}
if {$preset < 16 || $preset > 1007} {
    puts stderr "loop: band $band needs code $preset for $ghz GHz"
    exit 1
}
spice::figure band $band
spice::figure fit_mhz_per_lsb [format %.4f [expr {$hz_per_lsb / 1e6}]]
spice::figure preset_code $preset

# SETTLING RUN, CORRECTION SIGN AND LOCKED RUN
# Two chains of runs go side by side. The settling chain opens the loop at the
# preset code at 50 steps a ring cycle, then closes it 40 ps off and runs it
# until settled; the runs started at +10 ps and -10 ps only need a state near
# lock, so they start from the preset and run beside it. The locked chain works
# at 200 steps a cycle throughout, because the trapezoidal rule's frequency
# warping makes the ring about 0.2 % slower at 50 steps than at 200, which is
# about 9 LSB at typical: an open run at the preset code gives the ring's
# frequency at the fine step, the code of the target follows from it and the
# fitted gain, and a second open run at that code gives vdac and the fb edges
# that the ref is aligned to. The locked run starts there with no phase error.
set preset_vf [expr {$vdac_low + ($vdac_high - $vdac_low) * ($preset - $fit_low) / double($fit_high - $fit_low)}]
set vdac_per_lsb [expr {($vdac_high - $vdac_low) / double($fit_high - $fit_low)}]
set fine_steps 200
lassign [launch [list open_preset [open_options $preset $band $prerun_stop $preset_vf] \
                     fine_preset [open_options $preset $band $prerun_stop $preset_vf $fine_steps]]] \
    open_job fine_job

set table [lindex [collect [list $open_job]] 0]
set coarse_hz [ring_frequency $table]
set vf [average_between $table xpll.xcore.vdac [expr {$prerun_stop / 2}] $prerun_stop]
set ratio [expr {1 + $hz_per_lsb * (512 - $preset) / ($ghz * 1e9)}]
set align [alignment $table $start_error $ratio]
set runs [list settle [closed_options $preset $band $vf $align \
                           [expr {[dict get $align aligned] + $settle_cycles * $tref}] 50]]
set sign_starts {}
foreach {label error} [list plus $sign_error minus [expr {-$sign_error}]] {
    set sign_align [alignment $table $error $ratio]
    dict set sign_starts $label [dict get $sign_align aligned]
    lappend runs sign_$label [closed_options $preset $band $vf $sign_align \
                                  [expr {[dict get $sign_align aligned] + $sign_cycles * $tref}] 50]
}
set settle_jobs [launch $runs]

set table [lindex [collect [list $fine_job]] 0]
set fine_hz [ring_frequency $table]
set fine_vdac [average_between $table xpll.xcore.vdac [expr {$prerun_stop / 2}] $prerun_stop]
set locked_code [expr {int(round($preset + ($ghz * 1e9 - $fine_hz) / $hz_per_lsb))}]
if {$locked_code < 16 || $locked_code > 1007} {
    puts stderr "loop: at $fine_steps steps a cycle band $band needs code $locked_code for $ghz GHz"
    exit 1
}
spice::figure step_warp_pct [format %.4f [expr {100 * ($coarse_hz - $fine_hz) / $fine_hz}]]
spice::figure locked_start_code $locked_code
set locked_vf [expr {$fine_vdac + $vdac_per_lsb * ($locked_code - $preset)}]
set table [lindex [simulate [list open_locked [open_options $locked_code $band $prerun_stop $locked_vf \
                                                 $fine_steps]]] 0]
set locked_vf [average_between $table xpll.xcore.vdac [expr {$prerun_stop / 2}] $prerun_stop]
set ratio [expr {1 + $hz_per_lsb * (512 - $locked_code) / ($ghz * 1e9)}]
set locked_align [alignment $table 0.0 $ratio]
set stop [expr {[dict get $locked_align aligned] + $locked_cycles * $tref}]
set locked_jobs [launch [list locked [closed_options $locked_code $band $locked_vf $locked_align $stop \
                                          $fine_steps]]]

lassign [collect $settle_jobs] table plus_table minus_table
set errors [errors_after $table [dict get $align aligned]]
set ref_times [lmap pair $errors {lindex $pair 0}]
set codes [codes_at $table [lmap time $ref_times {expr {$time - 1e-9}}]]
set values [lmap pair $errors {lindex $pair 1}]
set locked [measure::locked $errors $codes $window 10e-12 2]
set recent [lrange $values end-[expr {$window - 1}] end]
set settled_error [measure::mean $recent]
set settled_code [lindex [lsort -integer [lrange $codes end-[expr {$window - 1}] end]] [expr {$window / 2}]]
spice::figure locked $locked
spice::figure settle_error_ps [format %.2f [expr {$settled_error * 1e12}]]
spice::figure settle_code $settled_code
spice::figure settle_window_pp_ps [format %.2f [expr {[measure::peak_to_peak $recent] * 1e12}]]

foreach label {plus minus} sign_table [list $plus_table $minus_table] {
    set times [lmap pair [errors_after $sign_table [dict get $sign_starts $label]] {lindex $pair 0}]
    set sign_codes [codes_at $sign_table [lmap time $times {expr {$time - 1e-9}}]]
    spice::figure code_move_$label [expr {[lindex $sign_codes end] - $preset}]
}

# LOCKED RUN FIGURES
set table [lindex [collect $locked_jobs] 0]
set from [dict get $locked_align aligned]
set errors [errors_after $table $from]
set outputs [from_time [edges_of $table clk_out] $from]
set falling [from_time [edges_of $table clk_out fall] $from]
set ref_times [lmap pair $errors {lindex $pair 0}]
set locked_codes [codes_at $table [lmap time $ref_times {expr {$time - 1e-9}}]]
set ring_edges [from_time [edges_of $table xpll.xcore.clk] [lindex $ref_times 0]]
set ring_edges [lmap edge $ring_edges {expr {$edge < [lindex $ref_times end] ? $edge : [break]}}]
spice::figure dj_pp_ps [format %.3f [expr {[measure::dj_pp $outputs [expr {$tref / $n}]] * 1e12}]]
spice::figure static_phase_error_ps [format %.3f [expr {[measure::static_phase_error $errors] * 1e12}]]
spice::figure duty_pct [format %.3f [measure::duty $outputs $falling]]
spice::figure ring_edges_per_ref [format %.4f [expr {double([llength $ring_edges]) / ([llength $ref_times] - 1)}]]
spice::figure locked_code_min [tcl::mathfunc::min {*}$locked_codes]
spice::figure locked_code_max [tcl::mathfunc::max {*}$locked_codes]

# RUN COST
foreach {name points cpu} $statistics {
    spice::figure steps_$name $points
    spice::figure cpu_s_$name [format %.1f $cpu]
}
