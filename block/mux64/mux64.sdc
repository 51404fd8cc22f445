# ---------------------------------------------------------------------------
# mux64.sdc
# Constraints of the routed test block
# ---------------------------------------------------------------------------

current_design mux64

set clock_period 2.5
set io_fraction  0.2

create_clock -name clk -period $clock_period [get_ports clk]

set_input_delay  [expr {$clock_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]
