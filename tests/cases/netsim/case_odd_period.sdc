# ---------------------------------------------------------------------------
# case_odd_period.sdc
# Clock whose half period is no whole ps
# ---------------------------------------------------------------------------

current_design mux64
create_clock -name clk -period 2.5010 [get_ports {clk}]
