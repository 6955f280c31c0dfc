current_design giga_retain_logic

# CLOCKS
create_clock -name ref -period 4000 [get_ports ref_clk]

# fb runs at the reference rate in lock, but during a band search the
# fastest band at code 1023 and N = 12 reaches about 670 MHz at the fast
# corner, so the fb domain is timed at 1400 ps.
create_clock -name fb -period 1400 [get_ports fb]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
set_clock_transition 20 [all_clocks]

# CROSSINGS
# The fb count crosses to ref in Gray code. Each bit's path is bounded by one
# fb period so that a sample sees at most one changing bit, and hold does not
# apply between unrelated clocks.
set_max_delay 1400 -from [get_clocks fb] -to [get_clocks ref] -ignore_clock_latency
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# The divider is held in reset while rst_n releases, so fb has no edge near
# the release and the fb counter's recovery is not timed.
set_false_path -from [get_ports rst_n] -to [get_clocks fb]

# PORTS
set data_inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_full_name $port] ni {q1 q2}} {
        lappend data_inputs $port
    }
}
set_input_delay -clock ref -max 800 $data_inputs
set_input_delay -clock ref -min 40 $data_inputs

# The comparators decide on the falling reference edge.
set_input_delay -clock ref -clock_fall -max 400 [get_ports {q1 q2}]
set_input_delay -clock ref -clock_fall -min 40 [get_ports {q1 q2}]

set_output_delay -clock ref -max 800 [all_outputs]
set_output_delay -clock ref -min 0 [all_outputs]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]
