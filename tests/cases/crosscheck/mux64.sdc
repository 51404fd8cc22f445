# ---------------------------------------------------------------------------
# mux64.sdc
# Constraints of the two-segment case
# ---------------------------------------------------------------------------

current_design mux64

create_clock -name clk -period 2.5 [get_ports clk]
set_input_delay  0.5 -clock clk [all_inputs -no_clocks]
set_output_delay 0.5 -clock clk [all_outputs]
