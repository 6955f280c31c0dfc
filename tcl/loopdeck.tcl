package require Tcl 8.6

namespace eval loopdeck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable tref 4e-9
    variable reset_release 2.1e-9     ;# the first ref edge always comes at least 0.3 ns later
    variable prerun_stop 14e-9
    variable dir {}
    variable vvp {}
    variable n 14
    variable tring {}
    variable nsel 1
    variable icp 0
    variable swaps {}
    variable ramp 1e-9                ;# supply ramp from 0 V
    variable clamp_until 1.5e-9       ;# the start state's clamps let go
    variable kick_at 1.2e-9
    variable power_up_stop 200e-9
    variable start_state {}           ;# node and voltage of the power-up run's last point
    variable fb_count [expr {0.5 + asin(0.05) / (2 * acos(-1))}]   ;# count at each rising fb edge of the stand-in
    variable statistics {}            ;# name, points and CPU seconds of every finished run
    variable running {}               ;# status files of the runs not finished yet
    # Output frequency, divider setting and preset band of each corner, and
    # the model's cycles to bring a +40 ps start within 10 ps at the table's
    # pump setting (settle_ns_p40ps of the model bench, signoff sim of each
    # corner on commit f773179).
    variable plan {
        typical {ghz 3.5 nsel 1 n 14 band 3 model_settle_cycles 62}
        slow    {ghz 4.0 nsel 2 n 16 band 4 model_settle_cycles 58}
        fast    {ghz 3.0 nsel 0 n 12 band 3 model_settle_cycles 82}
    }
    variable clock_delay {0 60e-12}   ;# ref source to the comparators' clock pin, shortest and longest
    namespace export write_deck strobe_points code_lines launch collect simulate edges_of codes_at average_between level_before_falls \
        from_time ring_frequency errors_after ring_kick power_up open_ref_delay open_options \
        alignment closed_options pump_setting settling_core ring_fit settling_length count_check start_correction \
        sign_right settling_options count_edges scaled_edges value_at
}

source [file join $loopdeck::root tcl comparator.tcl]
source [file join $loopdeck::root scripts pump_table.tcl]

# SETUP
# target holds the output frequency (ghz), the divider (n, nsel) and the pump
# setting (icp) of the runs. Blocks named in swaps run as behavioural stand-ins.
proc loopdeck::setup {target swaps} {
    variable root
    foreach key {ghz n nsel icp} {
        if {![dict exists $target $key]} {
            return -code error "the loop target has no $key"
        }
        set $key [dict get $target $key]
    }
    set vvp [file join $root build cosim logic.vvp]
    if {![file exists $vvp]} {
        return -code error "$vvp is missing: run make cosim"
    }
    set loopdeck::vvp $vvp
    set loopdeck::dir [spice::run_dir]
    set loopdeck::n $n
    set loopdeck::nsel $nsel
    set loopdeck::icp $icp
    set loopdeck::tring [expr {1e-9 / $ghz}]
    set loopdeck::swaps $swaps
    set loopdeck::statistics {}
}

# DECK
proc loopdeck::core_netlist {swaps} {
    variable root
    set text [spice::read_file [file join $root spice pll_core.spice]]
    set text [regsub -all {\n\+} $text " "]
    foreach block $swaps {
        set text [regsub -all -line "^(x\\S+ .* )${block}\$" $text "\\1${block}_model"]
    }
    return $text
}

# The settling run's core: the instances that run at the ring's rate give way
# to one behavioural group (benches/fixtures/behavioural.spice).
proc loopdeck::settling_core {text} {
    set text [regsub -all {\n\+} $text " "]
    set group {xvco xcml xdivider xdcc xdetector}
    foreach instance $group {
        set count [regsub -all -line "^$instance \[^\n\]*\n" $text "" text]
        if {$count != 1} {
            return -code error "the core has $count instances named $instance"
        }
    }
    set line "xring idac band0 band1 band2 sleep ib_vco ib_cml div_rst sel0 sel1 ring_p ring_n clk fb clk_out\
              detp detn vdd vss ring_group"
    if {[regsub -line {^(\.ends pll_core)$} $text "$line\n\\1" text] != 1} {
        return -code error "the core has no .ends pll_core line"
    }
    return $text
}

proc loopdeck::write_deck {name options} {
    variable dir
    variable root
    variable vvp
    variable n
    variable tref
    variable tring
    variable swaps
    variable reset_release
    set code [dict get $options code]
    set band [dict get $options band]
    set track [dict get $options track]
    set start [dict get $options start]
    set delay [dict get $options ref_delay]
    set stop [dict get $options stop]
    set steps [dict get $options steps_per_cycle]
    # The behavioural stand-ins take half the step: at 50 steps a cycle the
    # settling run with every block behavioural stopped with "timestep too
    # small" at its first ref edge, and at 100 it ran through.
    if {[llength $swaps] > 0} {
        set steps [expr {2 * $steps}]
    }
    set tmax [expr {$tring / $steps}]
    set settling [expr {[dict exists $options deck] && [dict get $options deck] eq "settling"}]
    if {$settling} {
        set tmax [dict get $options tmax]
    }
    set nsel [dict get $options nsel]
    set icp [dict get $options icp]

    set powering [dict exists $options power_up]
    set core [file join $dir core_$name.spice]
    if {$settling} {
        spice::write_file $core [settling_core [core_netlist {}]]
    } elseif {$powering} {
        spice::write_file $core [ring_held [core_netlist $swaps]]
    } else {
        spice::write_file $core [core_netlist $swaps]
    }

    set lines [list "giga-retain closed loop, $name"]
    lappend lines [spice::preamble]
    if {[llength $swaps] > 0 || $settling} {
        lappend lines ".param div_n=$n"
        lappend lines ".param dac_v0=0.18 dac_vlsb=0.2346m dac_i0=30u dac_ilsb=39.1n"
        lappend lines ".param vco_f0=[expr {1.0 / $tring}] vco_i0=50u vco_kf=1.43e13 vco_vcm=0.55 vco_swing=0.3"
        lappend lines ".include [file join $root benches fixtures behavioural.spice]"
    }
    if {$settling} {
        set ring [dict get $options ring]
        lappend lines [format ".param ring_f0=%.9e ring_i0=%.9e ring_hz_per_a=%.9e fb_enable=%d" \
                           [dict get $ring f0] [dict get $ring i0] [dict get $ring hz_per_a] \
                           [expr {[dict get $options track] ? 1 : 0}]]
    }
    foreach block {dac vco divider} {
        if {$block ni $swaps && !($settling && $block ne "dac")} {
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
    # SUPPLY AND DRIVERS
    # Every run starts from 0 V with uic and ramps the supply and the reference
    # current, with the logic in reset, as the chip powers up.
    variable ramp
    lappend lines "Vdd vdd 0 PWL(0 0 $ramp {vdd})"
    lappend lines "Iref vdd iref PWL(0 0 $ramp 10u)"
    set edge 15e-12
    set high [expr {$tref / 2 - $edge}]
    if {$powering} {
        lappend lines "Vref ref_source 0 0" "Vreset reset_source 0 0"
    } else {
        lappend lines "Vref ref_source 0 PULSE(0 {vdd} $delay $edge $edge $high $tref)"
        lappend lines "Vreset reset_source 0 PWL(0 0 $reset_release 0 [expr {$reset_release + $edge}] {vdd})"
    }
    lappend lines "xref_driver 0 vdd ref_source ref BUFx2_ASAP7_75t_R"
    lappend lines "xreset_driver 0 vdd reset_source rst_n BUFx2_ASAP7_75t_R"
    set extra {}
    if {!$settling} {
        set extra [start_windows]
    }
    if {$powering} {
        set strobe [window_points $extra $stop $tmax]
    } else {
        set strobe [strobe_points $delay $stop $tmax $extra]
    }
    lappend lines "Vstrobe strobe 0 PWL($strobe)" "Rstrobe strobe 0 1k"
    lappend lines "xpll ref iref rst_n clk_out vdd 0 giga_retain"
    lappend lines "Cload clk_out 0 20f"
    # A 10 GOhm shunt on every node keeps the comparators' capacitor-coupled
    # gates from floating where no switch holds them.
    lappend lines ".option klu rshunt=1e10"
    if {!$powering} {
        lappend lines {*}[clamp_lines]
    }
    # C1 is charged to the wanted vf by a 1 S source that acts only before the
    # reset release.
    if {[dict exists $options vf]} {
        set level [dict get $options vf]
        set until [expr {$reset_release - 0.3e-9}]
        foreach node {xpll.xcore.vf xpll.xcore.xfilter.zero} label {vf zero} {
            if {[dict exists $options zero] && $label eq "zero"} {
                set level [dict get $options zero]
            }
            lappend lines "Bcharge_$label 0 $node I = (time > 0 && time < $until) ? 1.0 * ($level - V($node)) : 0"
        }
    }
    variable kick_at
    foreach node [dict get $options kick] {
        lappend lines "Ikick 0 $node PULSE(0 20u $kick_at 5p 5p 30p 1)"
    }
    if {$powering} {
        # The last 5 ns are kept, and their last point is the start state.
        lappend lines ".save all"
        lappend lines ".tran 10p $stop [expr {$stop - 5e-9}] [dict get $options tmax] uic"
        lappend lines ".control" "run" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"
        lappend lines "wrdata [file join $dir $name.txt] all" [spice::statistics_lines] ".endc" ".end"
        set deck [file join $dir $name.cir]
        spice::write_file $deck [join $lines \n]
        return $deck
    }
    set saved {ref xpll.fb clk_out xpll.xcore.clk xpll.xcore.vf xpll.xcore.vdac}
    if {$settling} {
        set saved {ref xpll.fb xpll.xcore.vf xpll.xcore.xfilter.zero xpll.xcore.vdac xpll.xcore.xring.current xpll.xcore.xring.count}
    }
    foreach line [code_lines] {
        lappend saved xpll.$line
    }
    lappend lines ".save [join [lmap node $saved {string cat v( $node )}] { }]"
    lappend lines ".tran [expr {$tmax / 4}] $stop 0 $tmax uic"
    # XSPICE bridges make ngspice cut trtol from 7 to 1 for the whole circuit,
    # which adds a third more steps. The transistor blocks need no such margin,
    # nor does the settling deck's smooth ring group. The step-like stand-ins
    # of the block swaps do.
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

# A dummy source puts breakpoints where the comparators need a fine step: 2 ps
# around each decision and 10 ps through the phase changes, as in their own
# bench. A coarser step across the latch's regeneration can make it fall the
# wrong way without any error, or stop the run with "timestep too small". The
# windows are placed from the source edges and stretched over the delay to the
# cells' clock pin (about 12 ps at typical through the kit driver), with room
# for the slow corner.
proc loopdeck::strobe_points {delay stop tmax {extra {}}} {
    variable tref
    variable clock_delay
    set rises {}
    set falls {}
    for {set rise [expr {$delay + 7.5e-12}]} {$rise < $stop} {set rise [expr {$rise + $tref}]} {
        lappend rises $rise
        lappend falls [expr {$rise + $tref / 2}]
    }
    set windows [concat [comparator::edge_windows $rises $falls {*}$clock_delay] $extra]
    return [window_points $windows $stop $tmax]
}

# PWL points of the strobe source, which toggles at every breakpoint.
proc loopdeck::window_points {windows stop tmax} {
    set points {0 0}
    set level 1
    foreach time [comparator::breakpoints $windows $stop $tmax] {
        if {$time == 0} continue
        lappend points [format %.6e $time] $level
        set level [expr {1 - $level}]
    }
    set rows {}
    for {set index 0} {$index < [llength $points]} {incr index 40} {
        lappend rows [join [lrange $points $index [expr {$index + 39}]] " "]
    }
    return [join $rows "\n+ "]
}

# The supply ramp and the start state's clamps need a step of 5 ps or less:
# at a 30 ps cap the power-up run stopped with "timestep too small" as the
# supply crossed 0.7 of its value.
proc loopdeck::start_windows {} {
    variable clamp_until
    return [list [list 0 [expr {$clamp_until + 0.5e-9}] 5e-12]]
}

# Pump setting of the register block's reset table for divider setting nsel
# (mode 0, 1, 2 for N = 12, 14, 16) and band.
proc loopdeck::pump_setting {nsel band {file {}}} {
    variable root
    if {$nsel ni {0 1 2} || $band ni {0 1 2 3 4 5 6 7}} {
        return -code error "no pump table entry for mode $nsel and band $band"
    }
    if {$file eq ""} {
        set file [file join $root rtl pump_table.svh]
    }
    if {[catch {pump_table_values [spice::read_file $file]} values]} {
        return -code error "$file: $values"
    }
    return [lindex $values [expr {8 * $nsel + $band}]]
}

proc loopdeck::code_lines {} {
    set names {row0 row1 row2 row3}
    foreach index {0 1 2 3 4 5 6 7} { lappend names col$index }
    foreach index {0 1 2 3 4} { lappend names lsb$index }
    return $names
}

# RUNS
# Starts the named decks, one ngspice process each, and returns a job for
# each in the same order. The bench goes on while they run. A deck waits for
# its start while spice::job_limit runs of the bench are still going.
proc loopdeck::launch {runs} {
    variable running
    set jobs {}
    foreach {name options} $runs {
        set deck [write_deck $name $options]
        while {1} {
            set running [lmap status $running {
                expr {[file exists $status] && [file size $status] > 0 ? [continue] : $status}
            }]
            if {[llength $running] < [spice::job_limit]} break
            after 500
        }
        set job [spice::launch $deck]
        lappend running [dict get $job status]
        lappend jobs [dict create name $name options $options job $job]
    }
    return $jobs
}

# Waits for jobs of launch and returns their waveform tables in the same order.
# Jobs are taken as they end, so a run that stops fails the bench at once.
proc loopdeck::collect {jobs} {
    variable statistics
    variable dir
    set active [dict create]
    set index 0
    foreach job $jobs {
        dict set active $index $job
        incr index
    }
    set results [dict create]
    while {[dict size $active] > 0} {
        set ended [dict filter $active script {index job} {
            set status [dict get $job job status]
            expr {[file exists $status] && [file size $status] > 0}
        }]
        if {[dict size $ended] == 0} {
            after 500
            continue
        }
        dict for {index job} $ended {
            dict unset active $index
            dict set results $index [list $job [spice::finish [dict get $job job]]]
        }
    }

    set tables {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        lassign [dict get $results $index] job result
        lappend statistics [dict get $job name] [dict get $result points] [dict get $result cpu]
        if {![dict exists [dict get $job options] power_up]} {
            lappend tables [spice::read_table [file join $dir [dict get $job name].txt]]
        }
    }
    return $tables
}

proc loopdeck::simulate {runs} {
    return [collect [launch $runs]]
}

# WAVEFORM READING
proc loopdeck::edges_of {table node {direction rise}} {
    set times [spice::column $table time]
    set values [spice::column $table v($node)]
    return [measure::edges $times $values [expr {[spice::vdd] / 2}] $direction 0.05]
}

proc loopdeck::codes_at {table times} {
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

proc loopdeck::average_between {table node from to} {
    return [measure::average_between [spice::column $table time] [spice::column $table v($node)] $from $to]
}

# The comparator reads vdac at the falling ref edge, and each decision kicks
# it up by about 130 mV for close to 1 ns, which lifts vdac's mean by 8 mV at
# fast. vf must start at vdac as the comparator reads it, so a start level is
# the mean of a node 50 ps before each falling ref edge from time from on.
proc loopdeck::level_before_falls {table node from} {
    set falls [from_time [edges_of $table ref fall] $from]
    return [mean_before [spice::column $table time] [spice::column $table v($node)] $falls 50e-12]
}

proc loopdeck::mean_before {times values edges lead} {
    if {[llength $edges] == 0} {
        return -code error "no edge to read the level before"
    }
    set sum 0.0
    foreach edge $edges {
        set sum [expr {$sum + [measure::value_at $times $values [expr {$edge - $lead}]]}]
    }
    return [expr {$sum / [llength $edges]}]
}

proc loopdeck::from_time {times start} {
    set kept {}
    foreach time $times {
        if {$time >= $start} {
            lappend kept $time
        }
    }
    return $kept
}

# Frequency of the ring's CMOS clock over the second half of an open-loop run.
proc loopdeck::ring_frequency {table} {
    variable prerun_stop
    return [measure::frequency [from_time [edges_of $table xpll.xcore.clk] [expr {$prerun_stop / 2}]]]
}

proc loopdeck::errors_after {table from} {
    set ref [from_time [edges_of $table ref] [expr {$from - 1e-12}]]
    return [measure::phase_errors $ref [edges_of $table xpll.fb]]
}

# START STATE
# The ring sits at its balanced point until a 20 uA, 30 ps pulse into one stage
# pushes it off, once the supply has ramped.
proc loopdeck::ring_kick {} {
    variable swaps
    if {"vco" in $swaps} {
        return {}
    }
    return xpll.xcore.xvco.stage1_n
}

# The DAC's gate line, the comparators' vb and the duty detector take 60 to
# 100 ns to settle from a supply ramp, far longer than a run can afford. One
# power-up run of the whole deck, with the logic in reset, the reference at
# rest and the ring and its CML buffer held asleep, runs 200 ns at a coarse
# step, and its last point is the start state of every later run: each of its
# core nodes outside the ring's group is clamped by a 1 S source to that
# state, scaled with the supply, until the clamps let go after the ramp. The
# clamps stand in for an .ic, which cannot reach the internal nodes of the
# BSIM-CMG devices. The ring group's nodes, vf and C1 are left free, so the
# same state serves the settling deck.
proc loopdeck::power_up {band} {
    variable dir
    variable nsel
    variable icp
    variable power_up_stop
    variable start_state
    set options [dict create code 512 band $band track 0 start 1 ref_delay [open_ref_delay] \
                     stop $power_up_stop steps_per_cycle 50 nsel $nsel icp $icp kick {} power_up 1 tmax 200e-12]
    simulate [list power_up $options]
    set start_state [free_of_ring [last_point [file join $dir power_up.txt]]]
    if {[llength $start_state] < 200} {
        return -code error "the power-up run gave only [expr {[llength $start_state] / 2}] core nodes to clamp"
    }
    return $start_state
}

# Node and value at the last row of a wrdata file of every vector, for every
# core node. Such a file names the time twice, and only its last row is read.
proc loopdeck::last_point {path} {
    if {![file exists $path]} {
        return -code error "no table $path"
    }
    set lines [split [string trim [spice::read_file $path]] \n]
    if {[llength $lines] < 2} {
        return -code error "$path holds no rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines end]]
    if {[llength $names] != [llength $values]} {
        return -code error "$path: its last row has [llength $values] fields for [llength $names] names"
    }
    set state {}
    foreach name $names value $values {
        if {![regexp {^(?:v\()?(xpll\.xcore\.[^#()]+)\)?$} $name -> node]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            return -code error "$path ends with $name = '$value'"
        }
        lappend state $node $value
    }
    return $state
}

# The ring, its CML buffer, the divider and the duty path run in every later
# run, and the ring group of the settling deck stands in their place, so none
# of their nodes is clamped. vf and C1 are charged by each run's own sources.
proc loopdeck::free_of_ring {state} {
    set groups {xvco xcml xdivider xdcc xdetector xring}
    set nets {vf xfilter.zero ring_p ring_n clk idac ib_vco ib_cml detp detn ring_sleep xbias.steer_vco}
    set kept {}
    foreach {node value} $state {
        set local [string range $node [string length xpll.xcore.] end]
        if {[lindex [split $local .] 0] in $groups || $local in $nets} {
            continue
        }
        lappend kept $node $value
    }
    return $kept
}

proc loopdeck::clamp_lines {} {
    variable start_state
    variable clamp_until
    if {[llength $start_state] == 0} {
        return -code error "no start state: run loopdeck::power_up first"
    }
    set lines {}
    set index 0
    foreach {node value} $start_state {
        lappend lines [format "Bclamp%d 0 %s I = (time < %.6e) ? 1.0 * (%.9g * V(vdd) / {vdd} - V(%s)) : 0" \
                           $index $node $clamp_until $value $node]
        incr index
    }
    return $lines
}

# The power-up run's core: the ring and its CML buffer take their sleep from
# a line of their own, held high.
proc loopdeck::ring_held {text} {
    set text [regsub -all {\n\+} $text " "]
    foreach instance {xvco xcml} {
        if {[regsub -line "^($instance \[^\n\]*?) sleep " $text {\1 ring_sleep } text] != 1} {
            return -code error "the core has no $instance line with a sleep pin"
        }
    }
    if {[regsub -line {^(\.ends pll_core)$} $text "Vring_sleep ring_sleep vss {vdd}\n\\1" text] != 1} {
        return -code error "the core has no .ends pll_core line"
    }
    return $text
}

# Options that turn a run into one of the behavioural settling deck.
proc loopdeck::settling_options {ring tmax} {
    return [dict create deck settling ring $ring tmax $tmax]
}

proc loopdeck::open_ref_delay {} {
    variable reset_release
    return [expr {$reset_release + 0.4e-9}]
}

# The open runs hold vf at a given level: the pump is off, so C1 keeps its
# start value. The comparator's auto-zero switches pull vdac a few percent of
# the way towards vf, so vdac is read with vf near the code's own voltage.
proc loopdeck::open_options {code band stop vf {steps 50} {settling {}}} {
    variable nsel
    variable icp
    set options [dict create code $code band $band track 0 start 1 ref_delay [open_ref_delay] stop $stop \
                     steps_per_cycle $steps nsel $nsel icp $icp kick [ring_kick] vf $vf]
    if {[llength $settling] > 0} {
        set options [dict merge $options $settling [dict create kick {}]]
    }
    return $options
}

# The ref is aligned to an fb edge of the open run, whose code leaves the reset
# value of 512 at the first ref edge (see measure::ref_alignment).
proc loopdeck::alignment {table error ratio {fb_edges {}}} {
    variable tref
    variable reset_release
    if {[llength $fb_edges] == 0} {
        set fb_edges [edges_of $table xpll.fb]
    }
    set fb_edges [from_time $fb_edges $reset_release]
    set lag [expr {[lindex [edges_of $table ref] 0] - [open_ref_delay]}]
    if {$lag < 0 || $lag > 0.2e-9} {
        return -code error "the ref driver's delay reads [expr {$lag * 1e12}] ps"
    }
    return [measure::ref_alignment $fb_edges $error $lag [expr {$reset_release + 0.3e-9}] $tref \
                [open_ref_delay] $ratio]
}

proc loopdeck::closed_options {code band vf align stop steps {settling {}}} {
    variable nsel
    variable icp
    set options [dict create code $code band $band track 1 start [dict get $align start] \
                     ref_delay [dict get $align ref_delay] stop $stop steps_per_cycle $steps \
                     nsel $nsel icp $icp vf $vf kick [ring_kick]]
    if {[llength $settling] > 0} {
        set options [dict merge $options $settling [dict create kick {}]]
    }
    return $options
}

# Each corner's plan runs the pump at the register block's reset setting for
# its band.
dict for {corner target} $loopdeck::plan {
    dict set loopdeck::plan $corner icp [loopdeck::pump_setting [dict get $target nsel] [dict get $target band]]
}

# Times at which the behavioural divider's count passes each whole number
# plus offset, by linear interpolation. The open runs of the settling deck give
# no fb edge, and these stand in for them.
proc loopdeck::count_edges {times counts offset} {
    if {[llength $times] != [llength $counts] || [llength $times] < 2} {
        return -code error "the count needs two or more samples with their times"
    }
    set edges {}
    set previous_time [lindex $times 0]
    set previous [lindex $counts 0]
    foreach time [lrange $times 1 end] count [lrange $counts 1 end] {
        if {![string is double -strict $count] || [string match -nocase *nan* $count]} {
            return -code error "the count reads '$count' at $time s"
        }
        set target [expr {floor($count - $offset) + $offset}]
        if {$count > $previous && $previous < $target && $count >= $target} {
            lappend edges [expr {$previous_time + ($time - $previous_time) * ($target - $previous) / ($count - $previous)}]
        }
        set previous_time $time
        set previous $count
    }
    return $edges
}

# TWO-RUN FIGURES
# Line of the behavioural ring's frequency against its idac current. The slope
# comes from the transistor gain fit at codes low and high, the frequency at
# code from the transistor run at the fine step, and the currents from the
# behavioural deck's open runs at low and high. The DAC is linear in code, so
# the current at code is interpolated.
proc loopdeck::ring_fit {low high low_hz high_hz low_a high_a code code_hz} {
    foreach value [list $low_hz $high_hz $low_a $high_a $code_hz] {
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "the ring fit got '$value'"
        }
    }
    if {$high <= $low} {
        return -code error "the ring fit needs the higher code second ($low, $high)"
    }
    if {$high_a <= $low_a || $high_hz <= $low_hz} {
        return -code error "the ring fit needs current and frequency rising with the code\
            ($low_a A, $high_a A, $low_hz Hz, $high_hz Hz)"
    }
    set i0 [expr {$low_a + ($high_a - $low_a) * ($code - $low) / double($high - $low)}]
    return [dict create f0 $code_hz i0 $i0 hz_per_a [expr {($high_hz - $low_hz) / ($high_a - $low_a)}]]
}

# Reference cycles of the settling run: the model's settling time, then the
# lock window.
proc loopdeck::settling_length {model_cycles window} {
    if {![string is integer -strict $model_cycles] || $model_cycles < 1
        || ![string is integer -strict $window] || $window < 1} {
        return -code error "no settling length for $model_cycles cycles and a window of $window"
    }
    return [expr {$model_cycles + $window}]
}

# Ring edges between the first and the last ref edge, per reference cycle. The
# count is right when it is n times the cycles to within one edge, which a
# ring edge next to a ref edge at either end can add or take away.
proc loopdeck::count_check {ring_edges ref_times n} {
    if {[llength $ref_times] < 2} {
        return -code error "the count needs two ref edges, got [llength $ref_times]"
    }
    set first [lindex $ref_times 0]
    set last [lindex $ref_times end]
    set count 0
    foreach edge $ring_edges {
        if {$edge >= $first && $edge < $last} {
            incr count
        }
    }
    set cycles [expr {[llength $ref_times] - 1}]
    return [dict create per_ref [expr {double($count) / $cycles}] \
                right [expr {abs($count - $n * $cycles) <= 1}]]
}

# Correction of a run started off lock, against its own start: the mean code
# over the second half less the start code (move, LSB) and the least-squares
# slope of the phase error (trend, s a cycle).
proc loopdeck::start_correction {codes errors start_code} {
    set cycles [expr {min([llength $codes], [llength $errors])}]
    if {$cycles < 4} {
        return -code error "the correction needs four cycles, got $cycles"
    }
    measure::check_numbers [concat [lrange $codes 0 $cycles-1] [lrange $errors 0 $cycles-1] [list $start_code]] \
        "correction input"
    set half [expr {$cycles / 2}]
    set move 0.0
    for {set index $half} {$index < $cycles} {incr index} {
        set move [expr {$move + [lindex $codes $index] - $start_code}]
    }
    set move [expr {$move / ($cycles - $half)}]
    set mean_x [expr {($cycles - 1) / 2.0}]
    set mean_y [expr {[tcl::mathop::+ {*}[lrange $errors 0 $cycles-1]] / double($cycles)}]
    set sum_xy 0.0
    set sum_xx 0.0
    for {set index 0} {$index < $cycles} {incr index} {
        set sum_xy [expr {$sum_xy + ($index - $mean_x) * ([lindex $errors $index] - $mean_y)}]
        set sum_xx [expr {$sum_xx + ($index - $mean_x) ** 2}]
    }
    return [dict create move $move trend [expr {$sum_xy / $sum_xx}]]
}

# Edges of an open run as they fall when the ring runs scale times slower
# after from (the first ref edge, where the code leaves its reset value).
proc loopdeck::scaled_edges {edges from scale} {
    measure::check_numbers [concat $edges [list $from $scale]] "edges to scale"
    if {$scale <= 0} {
        return -code error "an edge scale must be positive, not $scale"
    }
    return [lmap edge $edges {expr {$edge <= $from ? $edge : $from + ($edge - $from) * $scale}}]
}

proc loopdeck::value_at {table node time} {
    return [measure::value_at [spice::column $table time] [spice::column $table v($node)] $time]
}

# fb late (the plus run) must raise the code and pull the error down, and fb
# early the reverse.
proc loopdeck::sign_right {plus minus} {
    foreach run [list $plus $minus] {
        if {![dict exists $run move] || ![dict exists $run trend]} {
            return -code error "a correction lacks its move or trend: $run"
        }
    }
    return [expr {[dict get $plus move] > 0 && [dict get $plus trend] < 0
                  && [dict get $minus move] < 0 && [dict get $minus trend] > 0}]
}
