source [file join [file dirname [info script]] .. tcl spice.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl dac.tcl]

set dir [spice::run_dir]
set vdd [spice::vdd]

set controls $dac::code_lines
set codes {0 1 2 3 15 16 510 511 512 513 767 768 1021 1022 1023}
for {set k 1} {$k < 32} {incr k} {
    lappend codes [expr {32 * $k - 1}] [expr {32 * $k}]
}
set codes [lsort -integer -unique $codes]
set step_from 511
set step_to 512
set step_time 6e-9
set edge 20e-12

# DEVICE UNDER TEST
# Every input comes through a kit buffer, as from the logic. The vdac node
# carries a copy of a rail-to-rail comparator input pair. KLU and a nodeset on
# the ib line are needed because the operating point is otherwise lost on that
# line at the fast corner with some mismatch seeds.
proc circuit {sources hold} {
    global controls
    set lines [list [spice::preamble] ".include spice/dac.spice" ".option klu" ".nodeset v(ib)=0.3"]
    lappend lines "Vsupply vdd 0 {vdd}" "Ibias 0 ib 10u"
    foreach name $controls {
        lappend lines [dict get $sources $name]
        lappend lines "Xdrive_$name 0 vdd ${name}_drive $name BUFx2_ASAP7_75t_R"
    }
    lappend lines "Vhold hold_drive 0 $hold"
    lappend lines "Xdrive_hold 0 vdd hold_drive hold BUFx2_ASAP7_75t_R"
    lappend lines "Xdac [join $controls] hold ib vf vdac idac vdd 0 dac"
    lappend lines "Ncompare_n vdd vdac compare_n 0 nmos_lvt l=20n nfin=4" "Icompare_n compare_n 0 5u"
    lappend lines "Ncompare_p 0 vdac compare_p vdd pmos_lvt l=20n nfin=4" "Icompare_p vdd compare_p 5u"
    return $lines
}

# CODE STAIRCASE
# The inputs step through the codes in a transient with a dwell of 3 ns, and
# each code is read as the mean over the last 0.5 ns of its dwell. Separate op
# runs start cold and fail to converge at some codes at the fast corner. The
# mean also removes the trap ringing on the current of the 0.3 V source.
set dwell 3e-9
set window 0.5e-9
set sources {}
foreach name $controls {
    dict set sources $name {}
}
set previous {}
set index 0
foreach code $codes {
    set start [expr {$index * $dwell}]
    foreach name $controls level [dac::levels $code] old $previous {
        set value [expr {$level * $vdd}]
        if {$index == 0} {
            dict lappend sources $name 0 $value
        } elseif {$level != $old} {
            dict lappend sources $name $start [expr {$old * $vdd}] [expr {$start + $edge}] $value
        }
    }
    set previous [dac::levels $code]
    incr index
}
set stop [expr {$index * $dwell}]
foreach name $controls {
    dict set sources $name "V$name ${name}_drive 0 pwl([dict get $sources $name])"
}

set lines [list "dacsweep code staircase"]
lappend lines {*}[circuit $sources 0]
lappend lines "Vvf vf 0 0.3" "Vidac idac 0 0.3"
lappend lines ".control" "set numdgt=12" "set wr_singlescale" "set wr_vecnames"
lappend lines "tran 2p $stop 0 50p" {*}[split [spice::statistics_lines] \n]
lappend lines "let supply = -i(Vsupply)"
lappend lines "wrdata staircase.txt v(vdac) i(Vidac) supply" ".endc" ".end"
set deck [file join $dir staircase.sp]
spice::write_file $deck [join $lines \n]\n
set result [spice::run $deck]
if {[dict get $result points] == 0} {
    error "the staircase ran no transient points"
}
set table [spice::read_table [file join $dir staircase.txt]]

# Trapezoidal mean over the sample intervals inside the window, which must
# cover half of it.
proc mean {times values from to} {
    return [measure::window_mean $times $values $from $to 0.5]
}

set times [spice::column $table time]
set vdac [dict create]
set idac [dict create]
set supply [dict create]
set index 0
foreach code $codes {
    set to [expr {($index + 1) * $dwell}]
    set from [expr {$to - $window}]
    dict set vdac $code [mean $times [spice::column $table v(vdac)] $from $to]
    dict set idac $code [mean $times [spice::column $table i(Vidac)] $from $to]
    dict set supply $code [mean $times [spice::column $table supply] $from $to]
    incr index
}

# CODE STEP
# The run starts at code 0 and moves to the first code after 0.1 ns, because
# the cold operating point at other codes fails to converge at the fast corner
# with mismatch. The ring copy feeds an nmos diode like the oscillator's, and
# is read across a 1 kohm resistor because the current of a series source
# rings under trap.
set sources {}
foreach name $controls zero [dac::levels 0] before [dac::levels $step_from] after [dac::levels $step_to] {
    set points [list 0 [expr {$zero * $vdd}] 100e-12 [expr {$zero * $vdd}] [expr {100e-12 + $edge}] [expr {$before * $vdd}]]
    lappend points $step_time [expr {$before * $vdd}] [expr {$step_time + $edge}] [expr {$after * $vdd}]
    dict set sources $name "V$name ${name}_drive 0 pwl($points)"
}
set lines [list "dacsweep code step"]
lappend lines {*}[circuit $sources 0]
lappend lines "Vvf vf 0 0.3" "Rsense idac load 1k" "Nload load load 0 0 nmos_lvt l=20n nfin=16"
lappend lines ".control" "set numdgt=12" "set wr_singlescale" "set wr_vecnames"
lappend lines "tran 1p [expr {$step_time + 3e-9}] 0 5p" {*}[split [spice::statistics_lines] \n]
lappend lines "let ring = (v(idac) - v(load)) / 1k" "wrdata step.txt v(vdac) ring" ".endc" ".end"
set deck [file join $dir step.sp]
spice::write_file $deck [join $lines \n]\n
set result [spice::run $deck]
if {[dict get $result points] == 0} {
    error "the code step ran no transient points"
}
set table [spice::read_table [file join $dir step.txt]]

# HOLD SWITCH
# The switch alone, open against a full-range difference, then closed with
# 10 mV across it.
set lines [list "dacsweep hold switch" [spice::preamble]]
lappend lines "Vsupply vdd 0 {vdd}" "Vhold hold_drive 0 0" "Xdrive_hold 0 vdd hold_drive hold BUFx2_ASAP7_75t_R"
lappend lines "Vvdac vdac 0 0.2" "Vvf vf 0 0.55" "Xhold hold vdac vf vdd 0 hold_switch"
lappend lines ".control" "set numdgt=12"
lappend lines "op" "let leak = i(Vvf)" "print leak > hold.txt"
lappend lines "alter Vhold dc = $vdd" "alter Vvdac dc = 0.3" "alter Vvf dc = 0.31"
lappend lines "op" "let ron = 0.01 / -i(Vvf)" "print ron >> hold.txt" ".endc" ".end"
set deck [file join $dir hold.sp]
spice::write_file $deck [join $lines \n]\n
spice::run $deck
set text [spice::read_file [file join $dir hold.txt]]
set leak [measure::printed_value $text leak]
set ron [measure::printed_value $text ron]

# FIGURES
# Settled within 0.1 LSB of the last value, with the last 50 samples inside.
proc settling {times values start lsb} {
    return [measure::settling_time $times $values $start [expr {0.1 * abs($lsb)}] 50]
}

lassign [measure::lsb_and_dnl $vdac 1023 32] lsb_v dnl_v
lassign [measure::lsb_and_dnl $idac 1023 32] lsb_i dnl_i
set times [spice::column $table time]
set start [expr {$step_time + $edge / 2}]
set settle_v [settling $times [spice::column $table v(vdac)] $start $lsb_v]
set settle_i [settling $times [spice::column $table ring] $start $lsb_i]

foreach code $codes {
    puts [format "code %4d  vdac %.6f V  idac %.4f uA" $code [dict get $vdac $code] [expr {1e6 * [dict get $idac $code]}]]
}
spice::figure vdac_mv_0 [format %.2f [expr {1e3 * [dict get $vdac 0]}]]
spice::figure vdac_mv_1023 [format %.2f [expr {1e3 * [dict get $vdac 1023]}]]
spice::figure lsb_mv [format %.5f [expr {1e3 * $lsb_v}]]
spice::figure dnl_lsb_max [format %.4f $dnl_v]
spice::figure idac_ua_0 [format %.3f [expr {1e6 * [dict get $idac 0]}]]
spice::figure idac_ua_1023 [format %.3f [expr {1e6 * [dict get $idac 1023]}]]
spice::figure idac_lsb_na [format %.3f [expr {1e9 * $lsb_i}]]
spice::figure idac_dnl_lsb_max [format %.4f $dnl_i]
spice::figure settle_ns [format %.3f [expr {1e9 * $settle_v}]]
spice::figure idac_settle_ns [format %.3f [expr {1e9 * $settle_i}]]
spice::figure supply_ua_1023 [format %.2f [expr {1e6 * [dict get $supply 1023]}]]
spice::figure hold_leak_pa [format %.3f [expr {1e12 * abs($leak)}]]
spice::figure hold_on_kohm [format %.3f [expr {1e-3 * $ron}]]
