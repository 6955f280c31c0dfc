giga-retain closed loop, entry
.include /build/header.spice
.include /spice/logic.spice
.include /spice/giga_retain.spice
.model giga_logic d_cosim simulation="ivlng" sim_args=["/build/cosim/logic.vvp" "+band=4" "+start=2"] delay=1p
Vdd vdd 0 {vdd}
Iref vdd iref DC 10u
xref_driver 0 vdd ref_source ref BUFx2_ASAP7_75t_R
xreset_driver 0 vdd reset_source rst_n BUFx2_ASAP7_75t_R
xpll ref iref rst_n clk_out vdd 0 other_top
.option klu rshunt=1e10
.save v(ref) v(xpll.xcore.fb)
.tran 1e-12 4e-8 0 5e-12
.control
run
wrdata /run/entry.txt v(ref) v(xpll.xcore.fb)
.endc
.end
