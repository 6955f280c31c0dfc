package require Tcl 8.6

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable tref 4e-9
    variable values [dict create]         ;# job name -> what its reader returned
    variable statistics {}                ;# name, points and CPU seconds of every run
    variable parent {}                    ;# process whose end stops new runs, when set
    variable kick_current 10e-6           ;# for 12 ps, about 1 % of a ring node's charge swing
    variable kick_count 22                ;# a little over one cycle in steps of 1/20
    variable ring_settings {fine {steps 36 cycles 3} coarse {steps 42 cycles 2.5}}
    variable kick_spacing 2               ;# ring cycles between kicks
    variable noise_phases 16
    variable searches [dict create]      ;# comparator search decks by job name
}

# JOBS
# Runs ngspice jobs side by side, at most spice::job_limit at once. Each job is
# a dict with name, after (names of jobs that must finish first), write (a
# script run at global level when the job starts, which writes the deck and
# returns its path) and read (a command prefix called with the finished run,
# whose return value blocks::value gives back). A failed job stops new starts,
# and the error is raised once the running ones have finished. So does the end
# of the parent process, when one is named. A reader that raises an error with
# the code {BLOCKS AGAIN job} puts that job first in line instead of failing,
# and so does a failed run whose job names a retry job.
proc blocks::run_jobs {jobs} {
    variable values
    variable statistics
    variable parent
    set limit [spice::job_limit]
    set pending $jobs
    set running {}
    set failures {}
    while {[llength $pending] > 0 || [llength $running] > 0} {
        set moved 0
        if {$parent ne "" && ![file exists /proc/$parent] && [llength $failures] == 0} {
            lappend failures "process $parent, which started these runs, has ended"
        }
        if {[llength $failures] == 0} {
            set waiting {}
            foreach job $pending {
                set ready [expr {[llength $running] < $limit}]
                foreach name [dict get $job after] {
                    if {![dict exists $values $name]} {set ready 0}
                }
                if {!$ready} {
                    lappend waiting $job
                    continue
                }
                if {[catch {uplevel #0 [dict get $job write]} deck]} {
                    lappend failures "[dict get $job name]: $deck"
                    continue
                }
                lappend running [dict create job $job run [spice::launch $deck]]
                set moved 1
            }
            set pending $waiting
        }
        set still {}
        foreach entry $running {
            set run [dict get $entry run]
            set status [dict get $run status]
            if {![file exists $status] || [file size $status] == 0} {
                lappend still $entry
                continue
            }
            set moved 1
            set job [dict get $entry job]
            set name [dict get $job name]
            if {[catch {spice::finish $run} result]} {
                if {[dict exists $job retry]} {
                    puts "$name: $result, running again"
                    set pending [linsert $pending 0 [dict get $job retry]]
                    continue
                }
                lappend failures "$name: $result"
                continue
            }
            lappend statistics $name [dict get $result points] [dict get $result cpu]
            if {[catch {uplevel #0 [list {*}[dict get $job read] $result]} value options]} {
                set code [dict get $options -errorcode]
                if {[lrange $code 0 1] eq {BLOCKS AGAIN}} {
                    puts "$name: $value, running again"
                    set pending [linsert $pending 0 [lindex $code 2]]
                    continue
                }
                lappend failures "$name: $value"
                continue
            }
            dict set values $name $value
        }
        set running $still
        if {[llength $failures] > 0 && [llength $running] == 0} {
            break
        }
        if {!$moved && [llength $running] == 0 && [llength $pending] > 0} {
            return -code error "jobs wait on each other: [join [lmap job $pending {dict get $job name}] {, }]"
        }
        if {!$moved} {
            after 250
        }
    }
    if {[llength $failures] > 0} {
        return -code error [join $failures \n]
    }
}

proc blocks::value {name} {
    variable values
    if {![dict exists $values $name]} {
        return -code error "no result of $name"
    }
    return [dict get $values $name]
}

proc blocks::cpu_seconds {} {
    variable statistics
    set total 0.0
    foreach {name points cpu} $statistics {
        set total [expr {$total + $cpu}]
    }
    return $total
}

# DECK PIECES
proc blocks::deck_path {name} {
    return [file join [spice::run_dir] $name.sp]
}

proc blocks::write_deck {name lines} {
    set path [deck_path $name]
    spice::write_file $path [join $lines \n]\n
    return $path
}

proc blocks::table {name} {
    return [spice::read_table [file join [spice::run_dir] $name]]
}

# A logic line from a source through a kit buffer, as the logic drives it.
proc blocks::driven {name value} {
    return [list "V$name ${name}_drive 0 $value" "Xdrive_$name 0 vdd ${name}_drive $name BUFx2_ASAP7_75t_R"]
}

proc blocks::level {bit} {
    return [expr {$bit ? [spice::vdd] : 0}]
}

# The bias block from the 10 uA reference, with sleep and pd from kit buffers
# held low, and the outputs that feed no block of the deck loaded by a diode.
proc blocks::bias_lines {used} {
    set lines [list "Ireference 0 iref 10u"]
    lappend lines {*}[driven bias_sleep 0] {*}[driven bias_pd 0]
    lappend lines "Xbias iref bias_sleep bias_pd ib_cp ib_buf ib_cmp1 ib_cmp2 ib_dac ib_vco ib_cml vdd 0 bias"
    foreach name {ib_cp ib_buf ib_cmp1 ib_cmp2 ib_dac ib_vco ib_cml} {
        if {$name ni $used} {
            lappend lines "Nload_$name $name $name 0 0 nmos_lvt l=40n nfin=2"
        }
    }
    return $lines
}

# Values of wrdata columns of one row each, printed by "print NAME >> file".
proc blocks::printed {file names} {
    set text [spice::read_file [file join [spice::run_dir] $file]]
    return [lmap name $names {measure::printed_value $text $name}]
}

# .noise needs an input source with an AC value, and leaves its spectrum in
# the plot before the current one. The input here is a source on its own.
proc blocks::noise_lines {output file} {
    return [list "noise $output Vnoise_input dec 5 1k 1g" "setplot previous" "wrdata $file onoise_spectrum" "destroy all"]
}

proc blocks::noise_input {} {
    return [list "Vnoise_input noise_input 0 DC 0 AC 1" "Rnoise_input noise_input 0 1meg"]
}

proc blocks::noise_spectrum {file} {
    set table [table $file]
    return [list [spice::column $table frequency] \
                [lmap value [spice::column $table onoise_spectrum] {expr {$value * $value}}]]
}


# RING GAIN
# One band's deck at codes 0, 512 and 1023, each a transient of its own after
# the ring's 1 ns start. The loop's band, which sets the loop's gain and
# carries the kicks, runs at 36 steps a cycle and three cycles; the other bands
# at 42 and two and a half. At 25 steps band 0 at the fast corner stopped with
# "timestep too small" at the bias block's iref as the ring started. Band extra
# also keeps the first stage's outputs for the kick plan.
proc blocks::with_ring_settings {precision script} {
    set saved [list $ringdeck::steps $ringdeck::cycles]
    set ringdeck::steps [dict get $blocks::ring_settings $precision steps]
    set ringdeck::cycles [dict get $blocks::ring_settings $precision cycles]
    set status [catch {uplevel #0 $script} result options]
    lassign $saved ringdeck::steps ringdeck::cycles
    return -options $options $result
}

proc blocks::ring_gain_job {band extra {guesses {}}} {
    set first [expr {[dict size $guesses] == 0}]
    if {$first} {
        foreach code $ringdeck::codes {
            dict set guesses $code [ringdeck::first_guess $band $code]
        }
    }
    set precision [expr {$band == $extra ? "fine" : "coarse"}]
    set vectors [expr {$band == $extra ? {v(xvco.stage1_p) v(xvco.stage1_n)} : {}}]
    return [dict create name ring_b$band after {} \
                write [list blocks::with_ring_settings $precision [list ringdeck::write_band $band $guesses {} $vectors]] \
                read [list blocks::read_ring_gain $band $extra $guesses $precision $first]]
}

# The guess plane follows the sign-off corners. At a supply and temperature
# crossing a band can run 0.66 to 1.39 times it, so a band with a point outside
# the bounds runs once more with that point's measured frequency as its guess,
# as the vco bench does. The bounds still hold for the second run.
proc blocks::read_ring_gain {band extra guesses precision first result} {
    set points [with_ring_settings $precision [list ringdeck::read_band $band $guesses $result]]
    set frequencies [dict create]
    set measured $guesses
    set outside {}
    foreach code $ringdeck::codes {
        set rising [dict get $points $code rising]
        if {[llength $rising] < 2 || ![dict get $points $code swing]} {
            return -code error "band $band at code $code shows no full cycle in its window"
        }
        set frequency [measure::frequency $rising]
        set guess [dict get $guesses $code]
        if {$frequency < $ringdeck::low_factor * $guess || $frequency > $ringdeck::high_factor * $guess} {
            lappend outside "band $band at code $code runs at [expr {$frequency / $guess}] times its guess"
            dict set measured $code $frequency
        }
        dict set frequencies $code $frequency
    }
    if {[llength $outside] > 0} {
        if {$first} {
            return -code error -errorcode [list BLOCKS AGAIN [ring_gain_job $band $extra $measured]] \
                [join $outside ", "]
        }
        return -code error [join $outside ", "]
    }
    set value [dict create frequencies $frequencies guesses $guesses]
    set file [file join [spice::run_dir] band${band}_code512.txt]
    set table [spice::read_table $file]
    if {[dict exists $table v(xvco.stage1_p)]} {
        set times [spice::column $table time]
        set difference [lmap p [spice::column $table v(xvco.stage1_p)] n [spice::column $table v(xvco.stage1_n)] {
            expr {$p - $n}
        }]
        set crossings [measure::edges $times $difference 0 rise 0.02]
        if {[llength $crossings] < 2} {
            return -code error "band $band: the first stage shows no rising crossing"
        }
        dict set value last_crossing [lindex $crossings end]
    }
    return $value
}

# Code of a frequency in one band, piecewise linear through codes 0, 512 and 1023.
proc blocks::code_for {gain hz} {
    set codes $ringdeck::codes
    set frequencies [lmap code $codes {dict get $gain frequencies $code}]
    return [modelfit::interpolate $frequencies $codes $hz]
}

# IMPULSE SENSITIVITY
# The band's code-512 point again, with kicks into the first stage's plus
# output. The run matches the gain run until the first kick, so the kicks are
# placed by that run's last crossing and period: two at 0.4 of a cycle after
# the crossing, near the top of the sensitivity, where it changes slowly with
# phase (one charge and twice it, three cycles apart, for the linearity), then
# a train that steps one twentieth of a cycle a kick, every two cycles. A kick
# disturbs the amplitude, and the phase still moves by about a tenth of the
# kick's shift two cycles later, which then counts to the next kick, a
# twentieth of a cycle on. The
# gain run's period comes from the ring's start and is about 0.1 % short, so
# the train runs past one cycle to leave no gap in phase.
proc blocks::isf_job {band} {
    return [dict create name isf after [list ring_b$band] \
                write [list blocks::write_isf $band] read [list blocks::read_isf $band]]
}

proc blocks::isf_plan {band} {
    variable kick_current
    variable kick_count
    variable kick_spacing
    set step 0.05
    set gain [value ring_b$band]
    set period [expr {1.0 / [dict get $gain frequencies 512]}]
    set first [expr {[dict get $gain last_crossing] + 4.4 * $period}]
    set kicks [list [list $first $kick_current] [list [expr {$first + 3 * $period}] [expr {2 * $kick_current}]]]
    set start [expr {$first + 6 * $period}]
    for {set k 0} {$k < $kick_count} {incr k} {
        lappend kicks [list [expr {$start + $k * ($kick_spacing + $step) * $period}] $kick_current]
    }
    set clean [list [expr {$first - 3.5 * $period}] [expr {$first - 0.5 * $period}]]
    return [dict create period $period kicks $kicks clean $clean \
                stop [expr {[lindex $kicks end 0] + ($kick_spacing + 0.5) * $period}]]
}

proc blocks::write_isf {band} {
    set plan [isf_plan $band]
    set points {0 0}
    foreach kick [dict get $plan kicks] {
        lassign $kick time current
        foreach offset {-7e-12 -5e-12 5e-12 7e-12} level [list 0 $current $current 0] {
            lappend points [format %.6e [expr {$time + $offset}]] $level
        }
    }
    set guess [dict get [value ring_b$band] guesses 512]
    set step [format %.4g [ringdeck::max_step $guess]]
    set lines [list "ring impulse sensitivity, band $band, code 512" [spice::preamble]]
    lappend lines {*}[ringdeck::circuit $band 512]
    lappend lines "Ikick 0 xvco.stage1_p PWL([join $points])"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12"
    lappend lines "tran $step [format %.6e [dict get $plan stop]] 0 $step" [spice::statistics_lines]
    lappend lines "wrdata isf.txt v(xvco.stage1_p) v(xvco.stage1_n) v(xvco.qp) v(xvco.qn) v(xvco.stage3_p)\
        v(xvco.stage3_n) v(outp) v(outn) v(xvco.tail_bias) v(xvco.load_bias)" ".endc" ".end"
    return [write_deck isf $lines]
}

proc blocks::read_isf {band result} {
    variable kick_current
    variable noise_phases
    set plan [isf_plan $band]
    set table [table isf.txt]
    set times [spice::column $table time]
    set crossings {}
    foreach {plus minus} {xvco.stage1_p xvco.stage1_n xvco.qp xvco.qn xvco.stage3_p xvco.stage3_n outp outn} {
        set difference [lmap p [spice::column $table v($plus)] n [spice::column $table v($minus)] {expr {$p - $n}}]
        foreach direction {rise fall} {
            lappend crossings [measure::edges $times $difference 0 $direction 0.02]
        }
    }
    set kicks [lmap kick [dict get $plan kicks] {
        lassign $kick time current
        list $time [expr {$current * 12e-12}]
    }]
    set items [modelfit::impulse_sensitivity $crossings [dict get $plan clean] $kicks 10e-12]
    set single [dict get [lindex $items 0] sensitivity]
    set double [dict get [lindex $items 1] sensitivity]
    set linearity [expr {100.0 * ($double / $single - 1)}]

    # Bias points of the first stage over one clean cycle, from its rising crossing
    lassign [dict get $plan clean] from to
    set period [dict get $plan period]
    set own [lindex $crossings 0]
    set origin [lindex $own [lsearch -sorted -real -bisect $own [expr {$to - $period}]]]
    if {$origin eq "" || $origin < $from} {
        return -code error "no rising crossing of the first stage in the clean window"
    }
    set samples {}
    for {set j 0} {$j < $noise_phases} {incr j} {
        set t [expr {$origin + $j * $period / $noise_phases}]
        set sample [dict create phase [expr {double($j) / $noise_phases}]]
        foreach {key node} {inp outn inn outp outp xvco.stage1_p outn xvco.stage1_n
                            tail xvco.tail_bias load xvco.load_bias} {
            dict set sample $key [measure::value_at $times [spice::column $table v($node)] $t]
        }
        lappend samples $sample
    }
    return [dict create items [lrange $items 2 end] linearity_pct $linearity period $period \
                frequency [expr {1.0 / $period}] samples $samples]
}

# RING STAGE NOISE
# One copy of vco_stage for each bias point of the cycle, with every terminal
# held by a noiseless source at that point. The current noise into its plus
# output is read through a transresistance of 1 V/A. Bias lines come from
# sources too, so that only the stage's own devices count here; the bias path
# is counted as frequency noise from the DAC deck.
proc blocks::ring_noise_job {} {
    return [dict create name ring_noise after isf write blocks::write_ring_noise read blocks::read_ring_noise]
}

proc blocks::write_ring_noise {} {
    set samples [dict get [value isf] samples]
    set lines [list "ring stage noise at the cycle's bias points" [spice::preamble]]
    lappend lines "Vsupply vdd 0 {vdd}" {*}[noise_input] ".option sparse"
    set index 0
    foreach sample $samples {
        foreach key {inp inn tail load outp outn} {
            lappend lines "V${key}_$index ${key}_$index 0 [format %.9g [dict get $sample $key]]"
        }
        lappend lines "Xstage_$index inp_$index inn_$index tail_$index load_$index outp_$index outn_$index vdd 0 vco_stage"
        lappend lines "Hsense_$index sense_$index 0 Voutp_$index 1"
        incr index
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=9"
    for {set j 0} {$j < $index} {incr j} {
        lappend lines {*}[noise_lines v(sense_$j) ring_noise_$j.txt]
    }
    lappend lines ".endc" ".end"
    return [write_deck ring_noise $lines]
}

proc blocks::read_ring_noise {result} {
    set samples [dict get [value isf] samples]
    set noise {}
    set index 0
    foreach sample $samples {
        lassign [noise_spectrum ring_noise_$index.txt] frequencies densities
        lassign [modelfit::noise_fit $frequencies $densities] white flicker
        lappend noise [dict create phase [dict get $sample phase] white $white flicker $flicker]
        incr index
    }
    return $noise
}

# DAC STEP TO RING FREQUENCY
# The band at code 512 steps to 544 (col0 rises) once the ring has settled, and
# the ring's period is followed through the step.
proc blocks::step_job {band {after {}}} {
    return [dict create name step after $after write [list blocks::write_step $band] read [list blocks::read_step $band]]
}

proc blocks::step_times {band} {
    variable values
    set guess [ringdeck::first_guess $band 512]
    if {[dict exists $values ring_b$band]} {
        set guess [dict get $values ring_b$band guesses 512]
    }
    set at [expr {1.0e-9 + 6.0 / $guess}]
    return [dict create at $at stop [expr {$at + 1.5e-9 + 4.0 / $guess}] step [ringdeck::max_step $guess]]
}

proc blocks::write_step {band} {
    set times [step_times $band]
    set at [dict get $times at]
    set step [format %.4g [dict get $times step]]
    set lines [list "ring step from code 512 to 544, band $band" [spice::preamble]]
    foreach line [ringdeck::circuit $band 512] {
        if {[string match "Vcol0 *" $line]} {
            set line "Vcol0 col0_drive 0 PWL(0 0 [format %.6e $at] 0 [format %.6e [expr {$at + 20e-12}]] [spice::vdd])"
        }
        lappend lines $line
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12"
    lappend lines "tran $step [format %.6e [dict get $times stop]] 0 $step" [spice::statistics_lines]
    lappend lines "wrdata step.txt v(clock) v(col0)" ".endc" ".end"
    return [write_deck step $lines]
}

proc blocks::read_step {band result} {
    set times [step_times $band]
    set table [table step.txt]
    set time [spice::column $table time]
    set half [expr {[spice::vdd] / 2}]
    set line [measure::edges $time [spice::column $table v(col0)] $half rise]
    if {[llength $line] != 1} {
        return -code error "col0 rises [llength $line] times, not once"
    }
    set edges [measure::edges $time [spice::column $table v(clock)] $half rise [expr {0.3 * [spice::vdd]}]]
    set at [lindex $line 0]
    set stop [dict get $times stop]
    set step [modelfit::step_delay $edges $at [list [expr {$at - 1.2e-9}] $at] [list [expr {$stop - 0.8e-9}] $stop]]
    return $step
}

# DAC, RING BIAS AND BIAS-PATH NOISE
# Operating points at codes 0, 1023 and 512 give vdac, the ring copy idac (read
# through a 0 V source in front of the ring's replica bias) and the ring's tail
# bias; .noise of the tail bias at code 512 gives the noise of the whole path
# from the bias block and the DAC into the ring's tails.
proc blocks::dac_job {band} {
    return [dict create name dac after {} write [list blocks::write_dac $band] read blocks::read_dac]
}

proc blocks::write_dac {band} {
    set vdd [spice::vdd]
    set lines [list "dac and ring bias, band $band" [spice::preamble]]
    foreach line [ringdeck::circuit $band 0] {
        if {[string match "Xvco idac *" $line]} {
            set line [string map {"Xvco idac " "Xvco idac_ring "} $line]
            lappend lines "Vidac idac idac_ring 0"
        }
        if {[string match ".ic *" $line]} continue
        lappend lines $line
    }
    lappend lines {*}[noise_input] ".option sparse"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12"
    foreach code {0 1023 512} {
        foreach name $ringdeck::controls level [ringdeck::levels $code] {
            lappend lines "alter V$name dc = [expr {$level * $vdd}]"
        }
        lappend lines "op" "let vdac_$code = v(vdac)" "let idac_$code = i(Vidac)" "let tail_$code = v(xvco.tail_bias)"
        lappend lines "print vdac_$code idac_$code tail_$code >> dac_op.txt"
    }
    lappend lines {*}[noise_lines v(xvco.tail_bias) dac_noise.txt] ".endc" ".end"
    file delete [file join [spice::run_dir] dac_op.txt]
    return [write_deck dac $lines]
}

proc blocks::read_dac {result} {
    set value [dict create]
    foreach code {0 512 1023} {
        lassign [printed dac_op.txt [list vdac_$code idac_$code tail_$code]] vdac idac tail
        dict set value vdac $code $vdac
        dict set value idac $code $idac
        dict set value tail $code $tail
    }
    lassign [noise_spectrum dac_noise.txt] frequencies densities
    dict set value tail_noise [list $frequencies $densities]
    return $value
}

proc blocks::vdac_at {dac code} {
    return [modelfit::interpolate {0 512 1023} [lmap c {0 512 1023} {dict get $dac vdac $c}] $code]
}

# PUMP
# Sweeps of vf for each setting with UP on, DN on and both off, then .noise
# of the current into vf with one branch on, at the vf where the loop locks.
# No filter: vf is held by a source, so the filter carries no DC current.
proc blocks::pump_job {after vf_script icp} {
    return [dict create name pump after [concat $after pump_idle] \
                write [list blocks::write_pump $vf_script $icp] read blocks::read_pump]
}

proc blocks::pump_idle_job {} {
    return [dict create name pump_idle after {} write blocks::write_pump_idle read blocks::read_pump_idle]
}

proc blocks::pump_states {} {
    return {up {1 0} dn {0 1} idle {0 0}}
}

proc blocks::pump_circuit {title} {
    set lines [list $title [spice::preamble]]
    lappend lines "Vsupply vdd 0 {vdd}" {*}[bias_lines {ib_cp ib_buf}]
    foreach name {up upb dn dnb icp0 icp1 sleep} {
        lappend lines {*}[driven $name 0]
    }
    lappend lines "Xpump up upb dn dnb icp0 icp1 sleep ib_cp vf dump vdd 0 cp"
    lappend lines "Xbuffer vf dump sleep ib_buf vdd 0 cp_buffer"
    lappend lines "Cwire_dump dump 0 {wire_cap}"
    return $lines
}

proc blocks::setting_lines {setting} {
    return [list "alter Vicp0 dc = [level [expr {$setting & 1}]]" "alter Vicp1 dc = [level [expr {$setting >> 1}]]"]
}

proc blocks::state_lines {up dn} {
    return [list "alter Vup dc = [level $up]" "alter Vupb dc = [level [expr {!$up}]]" \
                "alter Vdn dc = [level $dn]" "alter Vdnb dc = [level [expr {!$dn}]]"]
}

# IDLE SWEEP
# Between pulses the servo sets the sink gate, so the idle sweep gives both
# the leak into vf and the gate level that a pulse sees at each vf.
proc blocks::write_pump_idle {} {
    set shunt 1e9
    set lines [pump_circuit "pump idle sweep"]
    lappend lines "Vvf vf 0 DC 0.3"
    lappend lines ".option sparse rshunt=$shunt"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12"
    foreach setting {0 1 2 3} {
        lappend lines {*}[setting_lines $setting] {*}[state_lines 0 0]
        lappend lines "dc Vvf 0.15 0.55 0.025" "let pump_current = i(Vvf) + v(vf) / $shunt"
        lappend lines "let sink_gate = v(xpump.sink_gate)"
        lappend lines "wrdata pump_${setting}_idle.txt pump_current sink_gate"
    }
    lappend lines ".endc" ".end"
    return [write_deck pump_idle $lines]
}

proc blocks::read_pump_idle {result} {
    set value [dict create]
    foreach setting {0 1 2 3} {
        set table [table pump_${setting}_idle.txt]
        set sweep [spice::column $table v-sweep]
        foreach name {pump_current sink_gate} {
            set column [spice::column $table $name]
            if {[llength $column] != 17} {
                return -code error "the idle pump sweep of setting $setting holds [llength $column] points of $name, not 17"
            }
            modelfit::check_numbers $column "idle pump sweep $name"
            dict set value $setting $name $column
        }
        dict set value $setting sweep $sweep
    }
    return $value
}

# PULSE CURRENTS AND NOISE
# A pulse lasts tens of picoseconds and the servo settles in tens of
# nanoseconds, so a pulse sees the idle sink gate. Each UP and DN current is
# an operating point with the sink gate held at its idle level for that
# setting and vf; left free, the servo drives the gate to a rail.
proc blocks::write_pump {vf_script icp} {
    set vf [uplevel #0 $vf_script]
    set idle [value pump_idle]
    file delete [file join [spice::run_dir] pump_points.txt]
    set shunt 1e9
    set lines [pump_circuit "pump current and noise"]
    lappend lines "Vvf vf 0 DC [format %.6g $vf]" "Hsense sense 0 Vvf 1" {*}[noise_input]
    lappend lines "Vhold_gate xpump.sink_gate 0 DC 0.2"
    lappend lines ".option sparse rshunt=$shunt"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12"
    foreach setting {0 1 2 3} {
        lappend lines {*}[setting_lines $setting]
        set index 0
        foreach point [dict get $idle $setting sweep] gate [dict get $idle $setting sink_gate] {
            lappend lines "alter Vvf dc = [format %.6g $point]" "alter Vhold_gate dc = [format %.9g $gate]"
            foreach {state bits} {up {1 0} dn {0 1}} {
                lappend lines {*}[state_lines {*}$bits] "op" "let pump_current = i(Vvf) + v(vf) / $shunt"
                lappend lines "echo pump_point $setting $state $index \$&pump_current >> pump_points.txt" "destroy all"
            }
            incr index
        }
    }
    set gate [modelfit::interpolate [dict get $idle $icp sweep] [dict get $idle $icp sink_gate] $vf]
    lappend lines {*}[setting_lines $icp] "alter Vvf dc = [format %.6g $vf]" "alter Vhold_gate dc = [format %.9g $gate]"
    foreach {state bits} {up {1 0} dn {0 1}} {
        lappend lines {*}[state_lines {*}$bits] {*}[noise_lines v(sense) pump_noise_$state.txt]
    }
    lappend lines ".endc" ".end"
    return [write_deck pump $lines]
}

proc blocks::read_pump {result} {
    set idle [value pump_idle]
    set points [spice::read_file [file join [spice::run_dir] pump_points.txt]]
    set value [dict create]
    foreach setting {0 1 2 3} {
        set sweep [dict get $idle $setting sweep]
        foreach state {up dn} {
            set current {}
            for {set index 0} {$index < 17} {incr index} {
                set found [regexp -all -inline -line "^pump_point $setting $state $index (\\S+)\$" $points]
                if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
                    return -code error "no single $state current at pump setting $setting, point $index"
                }
                lappend current [lindex $found 1]
            }
            modelfit::check_numbers $current "the $state current sweep of pump setting $setting"
            dict set value sweep $setting $state [list $sweep $current]
        }
        dict set value sweep $setting idle [list $sweep [dict get $idle $setting pump_current]]
    }
    foreach state {up dn} {
        lassign [noise_spectrum pump_noise_$state.txt] frequencies densities
        dict set value noise $state [modelfit::noise_fit $frequencies $densities $modelfit::jitter_band]
    }
    return $value
}

# Pump currents at vf: each setting's UP and DN magnitude, its mismatch over
# their mean, and the current into vf with both switches off.
proc blocks::pump_at {pump vf} {
    set result [dict create]
    foreach setting {0 1 2 3} {
        set magnitudes {}
        foreach state {up dn} sign {1 -1} {
            lassign [dict get $pump sweep $setting $state] sweep current
            lappend magnitudes [expr {$sign * [modelfit::interpolate $sweep $current $vf]}]
        }
        lassign $magnitudes up dn
        if {$up <= 0 || $dn <= 0} {
            return -code error "pump setting $setting gives UP $up A and DN $dn A at $vf V"
        }
        set mean [expr {0.5 * ($up + $dn)}]
        dict set result $setting [dict create up $up dn $dn mean $mean mismatch [expr {($up - $dn) / $mean}]]
    }
    lassign [dict get $pump sweep 1 idle] sweep current
    dict set result leak [modelfit::interpolate $sweep $current $vf]
    return $result
}

# COMPARATORS
# The comparator bench's own offset search and noise estimate (tcl/comparator.tcl)
# serve here. A search of the nominal cell runs as a job of its own; the
# searches over mismatch seeds and the noise decks run through that file's
# procedures, which repeat a search whose bracket stays open or whose run stops
# on its step.
proc blocks::search_moves {lsb steps} {
    lassign $steps first last
    return [lmap step [comparator::steps [expr {$first * $lsb}] [expr {$last * $lsb}] 0.5] {format %.6g $step}]
}

# A nominal search at a common mode, capped at 10 ps because one run is all it
# gets. The lsb and the common mode come from scripts run when the job starts.
proc blocks::comparator_job {name after level_script lsb_script} {
    return [dict create name $name after $after \
                write [list blocks::write_comparator $name $level_script $lsb_script] \
                read [list blocks::read_comparator $name]]
}

proc blocks::write_comparator {name level_script lsb_script} {
    variable searches
    set lsb [uplevel #0 $lsb_script]
    set moves [search_moves $lsb {0.25 0.015625}]
    set deck [comparator::search_deck [deck_path $name] [spice::preamble] [uplevel #0 $level_script] 0 $moves 10e-12]
    dict set searches $name $deck
    return [dict get $deck deck]
}

proc blocks::read_comparator {name result} {
    variable searches
    return [comparator::evaluate [dict get $searches $name] [spice::vdd]]
}

# Searches over mismatch seeds at one common mode, as the comparator bench runs
# them, then the noise decks. Returns the offsets (as the model takes them,
# added to vf - vdac), the input-referred noise, the capacitance switched on vf,
# the gain to the latch input and the common mode of the noise decks. Runs go
# to statistics.
proc blocks::comparator_seeds {seeds common lsb} {
    variable statistics
    set dir [file join [spice::run_dir] comparator]
    set jobs [lmap seed $seeds {list $seed lock $common 0}]
    set outcome [comparator::searches $dir $jobs $lsb {0.25 0.015625} {2 0.015625} {} {64 0.015625}]
    set points 0
    set cpu 0.0
    foreach run [dict get $outcome runs] {
        incr points [dict get $run points]
        set cpu [expr {$cpu + [dict get $run cpu]}]
    }
    lappend statistics comparator_seeds $points $cpu
    set parts [comparator_noise $common]
    set power [dict get $parts amplify]
    foreach {name pair} $comparator::stores {
        set power [expr {$power + [dict get $parts $name]}]
    }
    return [dict create offsets [lmap job $jobs {expr {-[dict get $outcome results $job offset]}}] \
                noise [expr {sqrt($power)}] sample_f [dict get $parts capacitance] gain [dict get $parts gain] \
                noise_common [dict get $parts common]]
}

# The comparator's noise decks at a common mode. Their operating point is lost
# at some common modes (269.5 mV at typical, where 269.0 mV converges), so a
# failed try moves the common mode by 1 mV, up and then down, and the common
# mode used is returned with the parts.
proc blocks::comparator_noise {common} {
    variable statistics
    set noise_dir [file join [spice::run_dir] comparator noise]
    file mkdir $noise_dir
    set errors {}
    foreach shift {0 1e-3 -1e-3} {
        set level [expr {$common + $shift}]
        set failed 0
        foreach result [comparator::run_decks [comparator::noise_decks $noise_dir $level $comparator::shunt]] {
            lassign $result ok value
            if {$ok} {
                lappend statistics comparator_noise [dict get $value points] [dict get $value cpu]
            } else {
                lappend errors "at [format %.4f $level] V: $value"
                set failed 1
            }
        }
        if {!$failed} {
            return [dict merge [comparator::noise_parts $noise_dir] [dict create common $level]]
        }
    }
    return -code error "the comparator's noise decks failed [join $errors {; }]"
}

# The tracking comparator's switched capacitance and gain alone, for a run that
# is compared with a noiseless transient.
proc blocks::comparator_capacitance {common} {
    set parts [comparator_noise $common]
    return [dict create sample_f [dict get $parts capacitance] gain [dict get $parts gain]]
}

# CODE PATH
# The logic, co-simulated, leaves its reset code of 512 for the preset 511 at
# the first ref edge, through the same registers and the logic's kit buffers as
# every later step. The step out of 512 is the widest carry. vdac carries a copy of the comparator's input pairs, as in
# dacsweep, because the comparator's own latch, balanced in the operating
# point, stopped this run with "timestep too small".
proc blocks::code_path_job {band nsel} {
    return [dict create name code_path after {} write [list blocks::write_code_path $band $nsel] \
                read blocks::read_code_path]
}

proc blocks::write_code_path {band nsel} {
    variable root
    variable tref
    set vvp [file join $root build cosim logic.vvp]
    if {![file exists $vvp]} {
        return -code error "$vvp is missing: run make cosim"
    }
    set edge 15e-12
    set lines [list "code path from ref to vdac" [spice::preamble]]
    lappend lines ".include [file join $root spice dac.spice]" ".include [file join $root spice logic.spice]"
    set arguments [list $vvp +band=$band +code=511 +trim=16 +icp=1 +nsel=$nsel +gear=0 +track=1 +start=0]
    set quoted [join [lmap argument $arguments {string cat \" $argument \"}] " "]
    lappend lines ".model giga_logic d_cosim simulation=\"ivlng\" sim_args=\[$quoted\] delay=1p"
    lappend lines "Vsupply vdd 0 {vdd}"
    lappend lines "Vref ref_source 0 PULSE(0 {vdd} 2.5e-9 $edge $edge [expr {$tref / 2 - $edge}] $tref)"
    lappend lines "Xref_driver 0 vdd ref_source ref BUFx2_ASAP7_75t_R"
    lappend lines "Vreset reset_source 0 PWL(0 0 2.1e-9 0 2.115e-9 {vdd})"
    lappend lines "Xreset_driver 0 vdd reset_source rst_n BUFx2_ASAP7_75t_R"
    lappend lines {*}[driven q1 {{vdd}}] {*}[driven q2 0] {*}[driven fb 0]
    set outputs {row0 row1 row2 row3 col0 col1 col2 col3 col4 col5 col6 col7 lsb0 lsb1 lsb2 lsb3 lsb4
        band0 band1 band2 trim0 trim1 trim2 trim3 trim4 icp0 icp1 sel0 sel1 sleep pd pfd_en hold az_en div_rst}
    lappend lines "Xlogic ref rst_n q1 q2 fb [join $outputs] vdd 0 logic"
    foreach name $outputs {
        lappend lines "Cw_$name $name 0 {wire_cap}"
    }
    lappend lines "Ireference 0 iref 10u"
    lappend lines "Xbias iref sleep pd ib_cp ib_buf ib_cmp1 ib_cmp2 ib_dac ib_vco ib_cml vdd 0 bias"
    foreach name {ib_cp ib_buf ib_cmp1 ib_cmp2 ib_vco ib_cml} {
        lappend lines "Nload_$name $name $name 0 0 nmos_lvt l=40n nfin=2"
    }
    lappend lines "Xdac [join $ringdeck::controls] hold ib_dac vf vdac idac vdd 0 dac"
    lappend lines "Vfilter filter 0 0.3" "Rfilter filter vf 10k" "Cfilter vf 0 1p"
    lappend lines "Ncompare_n vdd vdac compare_n 0 nmos_lvt l=20n nfin=4" "Icompare_n compare_n 0 5u"
    lappend lines "Ncompare_p 0 vdac compare_p vdd pmos_lvt l=20n nfin=4" "Icompare_p vdd compare_p 5u"
    # The ring copy feeds an nmos diode like the oscillator's, as in dacsweep.
    lappend lines "Rsense idac ring_load 1k" "Nring_load ring_load ring_load 0 0 nmos_lvt l=20n nfin=16"
    lappend lines ".option klu rshunt=1e10"
    set saved [concat ref vdac [lmap line $ringdeck::controls {string cat $line}]]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12"
    # A step cap of 20 ps stopped the run with "timestep too small" when every
    # bridge output first switches, and 5 ps runs through.
    lappend lines "set xtrtol=7" "tran 1.25p 4.8e-9 0 5p" [spice::statistics_lines]
    lappend lines "wrdata code_path.txt [join [lmap node $saved {string cat v( $node )}]]" ".endc" ".end"
    return [write_deck code_path $lines]
}

proc blocks::read_code_path {result} {
    set vdd [spice::vdd]
    set half [expr {$vdd / 2}]
    set table [table code_path.txt]
    set times [spice::column $table time]
    set refs [measure::edges $times [spice::column $table v(ref)] $half rise]
    set columns [lmap line $ringdeck::controls {spice::column $table v($line)}]
    set found {}
    foreach ref $refs {
        if {$ref - 0.2e-9 < [lindex $times 0] || $ref + 1.9e-9 > [lindex $times end]} continue
        set codes {}
        foreach at [list [expr {$ref - 0.2e-9}] [expr {$ref + 1.9e-9}]] {
            set levels [lmap column $columns {measure::sample_levels $times $column [list $at] $half}]
            lappend codes [measure::code_from_lines $levels]
        }
        if {$codes eq {512 511}} {
            set found $ref
        }
    }
    if {$found eq ""} {
        return -code error "the code never steps from 512 to 511 at a ref edge"
    }
    set last $found
    foreach line $ringdeck::controls column $columns before [ringdeck::levels 512] after [ringdeck::levels 511] {
        if {$before == $after} continue
        set crossing [measure::first_crossing $times $column $half [expr {$after ? "rise" : "fall"}] \
                          $found [expr {$found + 1e-9}]]
        if {$crossing eq ""} {
            return -code error "$line does not change within 1 ns of the ref edge"
        }
        set last [expr {max($last, $crossing)}]
    }
    set vdac [spice::column $table v(vdac)]
    set initial [measure::value_at $times $vdac [expr {$found - 0.2e-9}]]
    set final [measure::value_at $times $vdac [expr {$found + 1.9e-9}]]
    lassign [measure::window $times $vdac $last [expr {$found + 1.9e-9}]] window_times window_values
    set first [lindex $window_times 0]
    set settle [measure::settling_time $window_times $window_values $first [expr {0.1 * abs($final - $initial)}] 5]
    set settle [expr {$first + $settle - $last}]
    return [dict create ref_to_dac [expr {$last - $found}] settle $settle step [expr {$final - $initial}]]
}

# DIVIDER
# The divider at the output frequency, clocked through a kit buffer as the
# CML-to-CMOS buffer drives it, with the PFD's fb input as its load.
proc blocks::divider_job {ghz nsel n} {
    return [dict create name divider after {} write [list blocks::write_divider $ghz $nsel $n] \
                read [list blocks::read_divider $n]]
}

proc blocks::write_divider {ghz nsel n} {
    set period [expr {1e-9 / $ghz}]
    set stop [expr {0.5e-9 + (3 * $n + 4) * $period}]
    set lines [list "divider latency" [spice::preamble] ".include spice/divider.spice"]
    lappend lines "Vsupply vdd 0 {vdd}"
    lappend lines [format "Vclock clock_drive 0 PULSE(0 {vdd} 0.1n 15p 15p %.6g %.6g)" \
                       [expr {$period / 2 - 15e-12}] $period]
    lappend lines "Xdrive_clock 0 vdd clock_drive clock BUFx2_ASAP7_75t_R"
    lappend lines "Vrst rst_drive 0 PWL(0 {vdd} 0.5n {vdd} 0.515n 0)" "Xdrive_rst 0 vdd rst_drive rst BUFx2_ASAP7_75t_R"
    lappend lines {*}[driven sel0 [level [expr {$nsel & 1}]]] {*}[driven sel1 [level [expr {$nsel >> 1}]]]
    lappend lines {*}[driven ref 0] {*}[driven en 0]
    lappend lines "Xdivider clock rst sel0 sel1 fb vdd 0 divider" "Cw_fb fb 0 {wire_cap}"
    lappend lines "Xpfd ref fb en up upb dn dnb vdd 0 pfd"
    foreach name {up upb dn dnb} {
        lappend lines "C$name $name 0 1f"
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12"
    lappend lines [format "tran %.3g %.6g 0 %.3g" [expr {$period / 200}] $stop [expr {$period / 50}]] \
        [spice::statistics_lines]
    lappend lines "wrdata divider.txt v(clock) v(fb)" ".endc" ".end"
    return [write_deck divider $lines]
}

proc blocks::read_divider {n result} {
    set half [expr {[spice::vdd] / 2}]
    set table [table divider.txt]
    set times [spice::column $table time]
    set clocks [measure::edges $times [spice::column $table v(clock)] $half rise]
    set fbs [measure::edges $times [spice::column $table v(fb)] $half rise [expr {0.2 * [spice::vdd]}]]
    if {[llength $fbs] < 2} {
        return -code error "the divider gave [llength $fbs] fb edges"
    }
    set ratio [measure::division_ratio $clocks $fbs]
    if {abs($ratio - $n) > 0.01} {
        return -code error "the divider divides by $ratio, not $n"
    }
    set delays {}
    foreach fb $fbs {
        set index [lsearch -sorted -real -bisect $clocks $fb]
        if {$index < 0} continue
        lappend delays [expr {$fb - [lindex $clocks $index]}]
    }
    return [dict create latency [measure::mean $delays] ratio $ratio]
}

# PFD RESET PULSE
# ref and fb from the same source through their own kit buffers, so both pump
# branches turn on together for the reset pulse. The outputs carry the pump's
# switch gates, as in the pfd bench.
# At slow transistors, 0.735 V and -20 C the deck found no operating point
# (ngspice named the load gates and then ref). Such a deck runs once more from
# zero with uic and the supply ramped over 0.3 ns, and the first cycle, which
# the reader drops, leaves it settled.
proc blocks::pfd_job {} {
    return [dict create name pfd after {} write blocks::write_pfd read blocks::read_pfd \
                retry [dict create name pfd after {} write {blocks::write_pfd 1} read blocks::read_pfd]]
}

proc blocks::write_pfd {{ramped 0}} {
    variable tref
    set edge 15e-12
    set lines [list "pfd reset pulse" [spice::preamble]]
    lappend lines [expr {$ramped ? "Vsupply vdd 0 PWL(0 0 0.3n {vdd})" : "Vsupply vdd 0 {vdd}"}]
    lappend lines "Vclock clock_drive 0 PULSE(0 {vdd} 1n $edge $edge [expr {$tref / 2 - $edge}] $tref)"
    foreach name {ref fb} {
        lappend lines "Xdrive_$name 0 vdd clock_drive $name BUFx2_ASAP7_75t_R"
    }
    lappend lines {*}[driven en {{vdd}}]
    lappend lines "Xpfd ref fb en up upb dn dnb vdd 0 pfd"
    lappend lines "Vswitch switch 0 0.35"
    foreach name {up upb} {
        lappend lines "Nload_$name switch $name switch vdd pmos_lvt l=20n nfin=32"
    }
    foreach name {dn dnb} {
        lappend lines "Nload_$name switch $name switch 0 nmos_lvt l=20n nfin=16"
    }
    foreach name {up upb dn dnb} {
        lappend lines "Cwire_$name $name 0 {wire_cap}"
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12"
    lappend lines "tran 1p [expr {1e-9 + 3 * $tref}] 0 5p[expr {$ramped ? " uic" : ""}]" [spice::statistics_lines]
    lappend lines "wrdata pfd.txt v(up) v(dn)" ".endc" ".end"
    return [write_deck pfd $lines]
}

proc blocks::read_pfd {result} {
    set vdd [spice::vdd]
    set table [table pfd.txt]
    set times [spice::column $table time]
    set widths {}
    foreach node {up dn} {
        set values [spice::column $table v($node)]
        set rises [measure::edges $times $values [expr {$vdd / 2}] rise [expr {0.1 * $vdd}]]
        set falls [measure::edges $times $values [expr {$vdd / 2}] fall [expr {0.1 * $vdd}]]
        set rises [lrange $rises 1 end]
        if {[llength $rises] < 2} {
            return -code error "$node shows [llength $rises] pulses after the first cycle"
        }
        set node_widths {}
        foreach rise $rises {
            set index [lsearch -sorted -real -bisect $falls $rise]
            set fall [lindex $falls [expr {$index + 1}]]
            if {$fall eq ""} {
                return -code error "a pulse of $node rising at $rise never falls"
            }
            lappend node_widths [expr {$fall - $rise}]
        }
        lappend widths [measure::mean $node_widths]
    }
    return [dict create up [lindex $widths 0] dn [lindex $widths 1] reset [tcl::mathfunc::min {*}$widths]]
}

# HOLD SWITCH
# The switch alone, closed, with 10 mV across it.
proc blocks::hold_job {} {
    return [dict create name hold after {} write blocks::write_hold read blocks::read_hold]
}

proc blocks::write_hold {} {
    set lines [list "hold switch resistance" [spice::preamble]]
    lappend lines "Vsupply vdd 0 {vdd}" {*}[driven hold {{vdd}}]
    lappend lines "Vvdac vdac 0 0.3" "Vvf vf 0 0.31" "Xhold hold vdac vf vdd 0 hold_switch"
    lappend lines ".control" "set numdgt=12" "op" "let ron = 0.01 / -i(Vvf)" "print ron > hold.txt" ".endc" ".end"
    return [write_deck hold $lines]
}

proc blocks::read_hold {result} {
    set ron [lindex [printed hold.txt ron] 0]
    if {$ron <= 0} {
        return -code error "the closed hold switch reads $ron Ohm"
    }
    return $ron
}

# DUTY TABLE
# The corrector from a 50 % clock at the output frequency through a kit
# buffer, loaded with 20 fF and the detector, steps through all 32 trim codes,
# two cycles each, and the duty of each code's second cycle is read. The
# operating point, with the clock low, gives the detector gates' two levels.
proc blocks::duty_job {ghz} {
    return [dict create name duty after {} write [list blocks::write_duty $ghz] read [list blocks::read_duty $ghz]]
}

proc blocks::duty_start {} {
    return 0.5e-9
}

proc blocks::write_duty {ghz} {
    set vdd [spice::vdd]
    set period [expr {1e-9 / $ghz}]
    set start [duty_start]
    set lines [list "duty by trim code" [spice::preamble]]
    lappend lines "Vsupply vdd 0 {vdd}"
    lappend lines [format "Vclock clock_drive 0 PULSE(0 {vdd} %.6g 15p 15p %.6g %.6g)" \
                       $start [expr {$period / 2 - 15e-12}] $period]
    lappend lines "Xdrive_clock 0 vdd clock_drive in BUFx2_ASAP7_75t_R"
    foreach bit {0 1 2 3 4} {
        set points [list 0 0]
        set previous 0
        for {set code 0} {$code < 32} {incr code} {
            set level [expr {($code >> $bit) & 1}]
            if {$level != $previous} {
                set at [expr {$start + 2 * $code * $period - $period / 4}]
                lappend points [format %.6e $at] [level $previous] [format %.6e [expr {$at + 20e-12}]] [level $level]
                set previous $level
            }
        }
        lappend lines "Vtrim$bit trim${bit}_drive 0 PWL([join $points])"
        lappend lines "Xdrive_trim$bit 0 vdd trim${bit}_drive trim$bit BUFx2_ASAP7_75t_R"
    }
    lappend lines {*}[driven pd 0]
    lappend lines "Xdcc in trim0 trim1 trim2 trim3 trim4 pd out vdd 0 dcc_trim" "Cload out 0 20f"
    lappend lines "Xdetector out pd detp detn vdd 0 duty_detector"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12"
    lappend lines "op" "let detector_high = v(xdetector.inverse)" "let detector_low = v(xdetector.direct)"
    lappend lines "print detector_high detector_low > detector.txt"
    lappend lines [format "tran %.3g %.6g 0 %.3g" [expr {$period / 400}] [expr {$start + 64 * $period + $period / 2}] \
                       [expr {$period / 100}]] [spice::statistics_lines]
    lappend lines "wrdata duty.txt v(out)" ".endc" ".end"
    return [write_deck duty $lines]
}

proc blocks::read_duty {ghz result} {
    set vdd [spice::vdd]
    set period [expr {1e-9 / $ghz}]
    set start [duty_start]
    set table [table duty.txt]
    set times [spice::column $table time]
    set out [spice::column $table v(out)]
    set rising [measure::edges $times $out [expr {$vdd / 2}] rise [expr {0.1 * $vdd}]]
    set falling [measure::edges $times $out [expr {$vdd / 2}] fall [expr {0.1 * $vdd}]]
    set duties {}
    for {set code 0} {$code < 32} {incr code} {
        set from [expr {$start + (2 * $code + 0.75) * $period}]
        set to [expr {$start + (2 * $code + 1.75) * $period}]
        set first [lindex $rising [expr {[lsearch -sorted -real -bisect $rising $from] + 1}]]
        if {$first eq "" || $first > $to} {
            return -code error "no rising output edge for trim code $code"
        }
        set next [lindex $rising [expr {[lsearch -sorted -real -bisect $rising $first] + 1}]]
        set fall [lindex $falling [expr {[lsearch -sorted -real -bisect $falling $first] + 1}]]
        if {$next eq "" || $fall eq "" || $fall >= $next} {
            return -code error "the output edges of trim code $code do not alternate"
        }
        lappend duties [expr {100.0 * ($fall - $first) / ($next - $first)}]
    }
    lassign [printed detector.txt {detector_high detector_low}] high low
    return [dict create duties $duties swing [expr {$high - $low}]]
}
