# POWER_LIBS, TIMING_SDC and RESULTS_DIR come from benches/flow.tcl.
foreach library $::env(POWER_LIBS) {
    read_liberty $library
}
read_db [file join $::env(RESULTS_DIR) 6_final.odb]
read_sdc $::env(TIMING_SDC)
read_spef [file join $::env(RESULTS_DIR) 6_final.spef]

# LOGIC CELLS
# Fill and tap cells carry no logic and are left out of the count and area.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER ENDCAP}} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
}
puts "cell_count = $cells"
puts "area_um2 = [format %.2f $area]"

# ACTIVE
# In lock fb runs at the reference rate, so the active figure takes fb at
# 4000 ps in place of the SDC's band-search bound. Data inputs make 0.1
# transitions per reference cycle and q1, which dithers in tracking, 0.5.
create_clock -name fb -period 4000 [get_ports fb]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.1
set_power_activity -input_ports q1 -activity 0.5
report_power
puts "active_power_mw = [format %.4f [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e3}]]"

# STANDBY
# The gate's output and fb carry clocks of 1 ms, which stands for stopped
# clocks, and every data input is still. ref keeps running at 250 MHz into
# standby_ctrl, regs and the clock gate.
create_clock -name gated -period 1e9 [get_pins gate.icg/GCLK]
create_clock -name fb -period 1e9 [get_ports fb]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0
report_power
puts "standby_power_mw = [format %.4f [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e3}]]"
