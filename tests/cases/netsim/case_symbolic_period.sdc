# ---------------------------------------------------------------------------
# case_symbolic_period.sdc
# Clock period left as a Tcl variable, as in the block's source
# ---------------------------------------------------------------------------

current_design mux64
set clock_period 2.5
create_clock -name clk -period $clock_period [get_ports clk]
