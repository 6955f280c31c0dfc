source [file join [file dirname [info script]] .. tcl spice.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl dac.tcl]

set dir [spice::run_dir]
set vdd [spice::vdd]

set seeds {1 2 3 4 5 6 7 8}
set band 3
set hold_code 512
set dwell 2e-9
set step_limit 500p
set shunt 1e12
# A seed's staircase that finds no operating point is run once more with this
# shunt on every node. Against the kilohm-level nodes of the DAC's output and
# the tens of kilohms of its bias lines, 10 GOhm moves the carries by parts in
# a million, far below the DNL's 0.01 LSB resolution.
set retry_shunt 1e10
set retry_step 5p                 ;# from a seed's settled state; 20 ps still stopped a seed at a carry
set edge 20e-12
set entry_time 20e-9
set standby_time 5e-6
set exit_watch 60e-9
set sleepers {cp buf cmp1 cmp2 vco cml}
set loaded {cp buf cmp1 cmp2 cml}
set currents [concat {Vib_dac Vidac} [lmap name $sleepers {string cat Vib_ $name}]]

set band_levels [lmap bit {0 1 2} {expr {($band >> $bit) & 1}}]

# DEVICE UNDER TEST
# The bias block feeds the DAC and sources its other six outputs into the
# receiving diodes: the oscillator's replica bias, which also takes idac as in
# the core, and a 10-fin diode for each of the rest. Every control comes through
# a kit buffer on its own supply, so Vsupply carries the circuit alone. Zero-volt
# sources read the branch currents.
proc circuit {preamble drives vf_lines} {
    global loaded
    set lines [list $preamble ".include spice/dac.spice"]
    lappend lines "Vsupply vdd 0 {vdd}" "Vlogic logic_vdd 0 {vdd}" "Ireference 0 iref 10u"
    dict for {name source} $drives {
        lappend lines $source "Xdrive_$name 0 logic_vdd ${name}_drive $name BUFx2_ASAP7_75t_R"
    }
    lappend lines "Xbias iref sleep pd ib_cp ib_buf ib_cmp1 ib_cmp2 ib_dac ib_vco ib_cml vdd 0 bias"
    lappend lines "Vib_dac ib_dac ib 0"
    lappend lines "Xdac [join $dac::code_lines] hold ib vf vdac idac vdd 0 dac"
    lappend lines {*}$vf_lines
    lappend lines "Vidac idac ring_idac 0" "Vib_vco ib_vco ring_ib 0"
    lappend lines "Xreplica ring_idac band0 band1 band2 sleep ring_ib tail_bias load_bias vdd 0 replica_bias"
    foreach name $loaded {
        lappend lines "Vib_$name ib_$name load_$name 0" "Nload_$name load_$name load_$name 0 0 nmos_lvt l=80n nfin=10"
    }
    set nets [concat [dict keys $drives] {iref ib vdac vf idac ring_ib tail_bias load_bias}]
    foreach net [concat $nets [lmap name $loaded {string cat load_ $name}]] {
        lappend lines "Cw_$net $net 0 {wire_cap}"
    }
    return $lines
}

proc static_drive {name level} {
    global vdd
    return "V$name ${name}_drive 0 [expr {$level * $vdd}]"
}

proc static_drives {names levels} {
    set drives [dict create]
    foreach name $names level $levels {
        dict set drives $name [static_drive $name $level]
    }
    return $drives
}

proc wrdata_line {file vectors} {
    global currents
    return "wrdata $file $vectors [join [lmap name $currents {string cat i( $name )}]]"
}

# CODE STAIRCASE
# Carry codes with hold open and vf on a source, as in dacsweep, each read at
# the end of its dwell. Operating points away from code 0 fail at the fast
# corner and a DC sweep through the buffers falls back to gmin stepping, so the
# codes come from one transient. Gear keeps trap ringing off the currents, and
# trtol=1 holds every carry within 0.02 LSB of a 4 ns dwell.
proc staircase_deck {title preamble codes start table before after {node_shunt ""} {tran_options ""} {step_cap ""}} {
    global dwell edge vdd step_limit band_levels shunt
    if {$node_shunt eq ""} {
        set node_shunt $shunt
    }
    if {$step_cap eq ""} {
        set step_cap $step_limit
    }
    set states [lmap code $codes {dac::levels $code}]
    set drives [static_drives {hold sleep pd band0 band1 band2} [concat 0 0 0 $band_levels]]
    foreach name $dac::code_lines points [dac::staircase $states $dwell $edge $vdd] {
        dict set drives $name "V$name ${name}_drive 0 pwl($points)"
    }
    set lines [list $title]
    lappend lines {*}[circuit $preamble $drives {"Vvf vf 0 0.3"}]
    lappend lines ".option klu method=gear trtol=1 rshunt=$node_shunt" $start
    lappend lines ".control" "set numdgt=12" "set wr_singlescale" "set wr_vecnames"
    lappend lines {*}$before
    lappend lines [string trim "tran 1p [expr {[llength $states] * $dwell}] 0 $step_cap $tran_options"] {*}[split [spice::statistics_lines] \n]
    lappend lines [wrdata_line $table v(vdac)] {*}$after ".endc" ".end"
    return [join $lines \n]\n
}

proc run_decks {decks} {
    global cpu
    if {[catch {spice::run_all $decks} results]} {
        puts stderr "dac: $results"
        exit 1
    }
    foreach result $results {
        set cpu [expr {$cpu + [dict get $result cpu]}]
        if {[dict get $result points] == 0} {
            puts stderr "dac: a run gave no transient points"
            exit 1
        }
    }
}

proc nodesets {file} {
    global dir
    if {[catch {dac::nodeset_lines [spice::read_file [file join $dir $file]]} lines]} {
        puts stderr "dac: node voltages in $file: $lines"
        exit 1
    }
    return $lines
}

# The nominal deck finds the LSB from codes 0 and 1023, ends at code 512 for
# the standby run, and first writes its operating point at code 0. Every seed
# starts from that point, because some seeds find no operating point of their
# own at the fast corner, and seed 6 found none even from it at the crossing
# of fast transistors, 0.735 V and -20 C with slow passives, until it ran
# with the retry shunt below. The nominal point itself needs nodesets on the bias
# block's gate lines there.
# At the fast corner each unary cell's pulldown node sits between two off
# 1-fin nmos and is held by tens of picosiemens, and Newton lost some decks on it. Every
# deck puts 1 TOhm on every node, which defines that node and adds under 1 pA.
set cpu 0.0
set deck [file join $dir nominal.sp]
spice::write_file $deck [staircase_deck "dac nominal end points" [spice::preamble] [list 0 1023 $hold_code] \
    ".nodeset v(ib)=0.3 v(iref)=0.4 v(xbias.mirror_gate)=0.48 v(xbias.cascode_gate)=0.38\
    v(xbias.sleep_mirror_gate)=0.48 v(xbias.sleep_cascode_gate)=0.38" \
    nominal.txt {op "wrnodev start_nodes.txt"} {"wrnodev end_nodes.txt"}]
run_decks [list $deck]
spice::write_file [file join $dir start_nodes.spice] [nodesets start_nodes.txt]\n

# Every seed's staircase, then twice more for a seed whose deck failed: at
# retry_shunt, and at retry_shunt and retry_step from the seed's own settled
# state. That state comes from a 20 ns transient at code 0 that starts from
# the nominal deck's node voltages with uic, because at the slow crossings
# with fast passives no seed found its operating point from nodesets alone. Each
# failure is named on stderr, and a seed that fails three times ends the bench.
proc seed_deck {seed node_shunt start {step_cap ""}} {
    global dir
    set preamble [spice::seeded_preamble $seed [file join $dir seed$seed]]
    set deck [file join $dir seed$seed.sp]
    spice::write_file $deck [staircase_deck "dac staircase seed $seed" $preamble [dac::carry_codes] \
        $start seed$seed.txt {} {} $node_shunt {} $step_cap]
    return $deck
}

proc settle_deck {seed node_shunt} {
    global dir
    set preamble [spice::seeded_preamble $seed [file join $dir seed$seed]]
    set deck [file join $dir seed${seed}_settle.sp]
    spice::write_file $deck [staircase_deck "dac settling seed $seed" $preamble [lrepeat 10 0] \
        ".include [file join $dir start_ic.spice]" seed${seed}_settle.txt {} [list "wrnodev seed${seed}_nodes.txt"] \
        $node_shunt uic]
    return $deck
}

# Runs decks side by side and returns the seeds whose deck failed.
proc run_seed_decks {seeds decks label} {
    global cpu
    set failed {}
    set limit [spice::job_limit]
    for {set first 0} {$first < [llength $decks]} {incr first $limit} {
        set last [expr {$first + $limit - 1}]
        set batch [lrange $seeds $first $last]
        set jobs [lmap deck [lrange $decks $first $last] {spice::launch $deck}]
        foreach seed $batch job $jobs {
            if {[catch {spice::finish $job} result]} {
                puts stderr "dac: seed $seed $label: $result"
                if {[regexp {cpu ([0-9.]+) ([0-9.]+)} [spice::read_file [dict get $job timing]] -> user system]} {
                    set cpu [expr {$cpu + $user + $system}]
                }
                lappend failed $seed
                continue
            }
            set cpu [expr {$cpu + [dict get $result cpu]}]
            if {[dict get $result points] == 0} {
                puts stderr "dac: seed $seed gave no transient points"
                exit 1
            }
        }
    }
    return $failed
}

set start ".include [file join $dir start_nodes.spice]"
set retried [run_seed_decks $seeds [lmap seed $seeds {seed_deck $seed $shunt $start}] "at rshunt $shunt"]
set settled [run_seed_decks $retried [lmap seed $retried {seed_deck $seed $retry_shunt $start}] "at rshunt $retry_shunt"]
if {[llength $settled] > 0} {
    spice::write_file [file join $dir start_ic.spice] \
        [regsub -all -line {^\.nodeset } [nodesets start_nodes.txt] ".ic "]\n
    set failed [run_seed_decks $settled [lmap seed $settled {settle_deck $seed $retry_shunt}] "settling from uic"]
    if {[llength $failed] > 0} {
        puts stderr "dac: seeds $failed found no settled state"
        exit 1
    }
    foreach seed $settled {
        spice::write_file [file join $dir seed${seed}_nodes.spice] [nodesets seed${seed}_nodes.txt]\n
    }
    set decks [lmap seed $settled {seed_deck $seed $retry_shunt ".include [file join $dir seed${seed}_nodes.spice]" $retry_step}]
    set failed [run_seed_decks $settled $decks "from its settled state"]
    if {[llength $failed] > 0} {
        puts stderr "dac: seeds $failed failed at rshunt $shunt, at $retry_shunt and from their settled state"
        exit 1
    }
}
spice::figure seeds_retried [llength $retried]
spice::figure seeds_settled [llength $settled]

# STANDBY RUN
# Code 512 with hold closed and the filter on vf, from an operating point that
# starts at the nominal staircase's last state. Sleep is asserted at entry_time
# and released standby_time later.
set exit_time [expr {$entry_time + $standby_time}]
set stop [expr {$exit_time + $exit_watch}]
set drives [static_drives [concat $dac::code_lines {hold pd band0 band1 band2}] \
    [concat [dac::levels $hold_code] 1 0 $band_levels]]

# The sleep source carries a corner every 50 ps for 10 ns after the wake edge.
# They hold the time step down while the sleeping branches restart, because
# longer steps there end in "timestep too small". ib_vco takes up to 6 ns to
# come back, and the settling check needs ten samples after it.
set points [list 0 0 $entry_time 0 [expr {$entry_time + $edge}] $vdd $exit_time $vdd [expr {$exit_time + $edge}] 0]
for {set k 1} {$k <= 200} {incr k} {
    lappend points [expr {$exit_time + $edge + $k * 50e-12}] 0
}
dict set drives sleep "Vsleep sleep_drive 0 pwl($points)"

set lines [list "dac standby"]
lappend lines {*}[circuit [spice::preamble] $drives {"Xfilter vf 0 loop_filter"}]
lappend lines ".option klu method=gear rshunt=$shunt" [nodesets end_nodes.txt]
lappend lines ".control" "set numdgt=12" "set wr_singlescale" "set wr_vecnames"
lappend lines "tran 1p $stop 0 50n" {*}[split [spice::statistics_lines] \n]
lappend lines "let supply = -i(Vsupply)" [wrdata_line standby.txt "v(vf) v(sleep) supply"] ".endc" ".end"
set deck [file join $dir standby.sp]
spice::write_file $deck [join $lines \n]\n
run_decks [list $deck]

# STAIRCASE FIGURES
proc read_ends {file count} {
    global dir dwell
    set table [spice::read_table [file join $dir $file]]
    set times [spice::column $table time]
    set ends [dict create]
    foreach name {v(vdac) i(Vidac)} {
        dict set ends $name [dac::dwell_ends $times [spice::column $table $name] $count $dwell]
    }
    return $ends
}

if {[catch {
    set ends [dict get [read_ends nominal.txt 3] v(vdac)]
    set lsb [expr {([lindex $ends 1] - [lindex $ends 0]) / 1023.0}]
    dac::check_numbers [list $lsb] "nominal LSB"
    if {$lsb <= 0} {error "vdac does not rise from code 0 to code 1023"}
} message]} {
    puts stderr "dac: nominal: $message"
    exit 1
}

set vdac_worst {}
set idac_worst {}
puts "seed  vdac LSB (mV)  vdac DNL (LSB)  idac LSB (nA)  idac DNL (LSB)  vdac 0 / 1023 (mV)"
foreach seed $seeds {
    if {[catch {
        set ends [read_ends seed$seed.txt [llength [dac::carry_codes]]]
        set vdac [dac::carry_values [dict get $ends v(vdac)]]
        lassign [measure::lsb_and_dnl $vdac 1023 32] lsb_v dnl_v
        lassign [measure::lsb_and_dnl [dac::carry_values [dict get $ends i(Vidac)]] 1023 32] lsb_i dnl_i
    } message]} {
        puts stderr "dac: seed $seed: $message"
        exit 1
    }
    lappend vdac_worst $dnl_v
    lappend idac_worst $dnl_i
    puts [format "%4d  %13.5f  %+14.4f  %13.3f  %+14.4f  %7.2f / %7.2f" $seed [expr {1e3 * $lsb_v}] $dnl_v \
        [expr {1e9 * $lsb_i}] $dnl_i [expr {1e3 * [dict get $vdac 0]}] [expr {1e3 * [dict get $vdac 1023]}]]
}

# STANDBY FIGURES
# Entry ends when every sleeping output is within 1 % of its awake current of
# its standby value and ib_dac within 0.1 %, exit when every output is back
# within 1 % of its final value. Both run from the sleep pin's 50 % crossing.
if {[catch {
    set table [spice::read_table [file join $dir standby.txt]]
    set times [spice::column $table time]
    set sleep_pin [spice::column $table v(sleep)]
    set entry [measure::first_crossing $times $sleep_pin [expr {$vdd / 2}] rise 0 $exit_time]
    set exit [measure::first_crossing $times $sleep_pin [expr {$vdd / 2}] fall $exit_time $stop]
    if {$entry eq "" || $exit eq ""} {
        error "the sleep pin does not cross mid-supply at entry and exit"
    }

    set trace [spice::column $table i(Vib_dac)]
    set ib_awake [measure::value_at $times $trace $entry_time]
    set ib_asleep [measure::value_at $times $trace $exit_time]
    set ib_shift [dac::change_pct $ib_awake $ib_asleep]
    set ib_peak [dac::change_pct $ib_awake [expr {$ib_awake + [dac::worst_deviation $times $trace $entry_time $exit_time]}]]
    set entry_settle [dac::settling_after $times $trace $entry $exit_time [expr {1e-3 * abs($ib_awake)}]]

    set exit_settle 0.0
    set off 0.0
    foreach name $sleepers {
        set trace [spice::column $table i(Vib_$name)]
        set awake [measure::value_at $times $trace $entry_time]
        set tolerance [expr {0.01 * abs($awake)}]
        set off [expr {max($off, abs([measure::value_at $times $trace $exit_time]))}]
        set entry_settle [expr {max($entry_settle, [dac::settling_after $times $trace $entry $exit_time $tolerance])}]
        set exit_settle [expr {max($exit_settle, [dac::settling_after $times $trace $exit $stop $tolerance])}]
    }

    set trace [spice::column $table v(vf)]
    set droop [expr {[dac::worst_deviation $times $trace $entry $exit_time] / $lsb}]
    set held [expr {([measure::value_at $times $trace $exit_time] - [measure::value_at $times $trace $entry]) / $lsb}]
    set supply [spice::column $table supply]
    set standby_current [measure::average_between $times $supply [expr {$exit_time - 1e-6}] $exit_time]
    set awake_current [measure::value_at $times $supply $entry_time]
} message]} {
    puts stderr "dac: standby run: $message"
    exit 1
}

# FIGURES
spice::figure dnl_lsb [format %.4f [expr {abs([measure::worst_abs [concat $vdac_worst $idac_worst]])}]]
spice::figure vdac_dnl_lsb [format %+.4f [measure::worst_abs $vdac_worst]]
spice::figure idac_dnl_lsb [format %+.4f [measure::worst_abs $idac_worst]]
spice::figure lsb_mv [format %.5f [expr {1e3 * $lsb}]]
spice::figure sleep_ib_dac_pct [format %+.5f $ib_shift]
spice::figure sleep_ib_dac_peak_pct [format %+.3f $ib_peak]
spice::figure sleep_off_na [format %.4f [expr {1e9 * $off}]]
spice::figure sleep_entry_ns [format %.3f [expr {1e9 * $entry_settle}]]
spice::figure sleep_exit_ns [format %.3f [expr {1e9 * $exit_settle}]]
spice::figure standby_vf_lsb [format %+.4f $droop]
spice::figure standby_vf_end_lsb [format %+.4f $held]
spice::figure standby_ua [format %.3f [expr {1e6 * $standby_current}]]
spice::figure awake_ua [format %.3f [expr {1e6 * $awake_current}]]
spice::figure cpu_s [format %.1f $cpu]
