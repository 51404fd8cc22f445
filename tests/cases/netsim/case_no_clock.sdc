# ---------------------------------------------------------------------------
# case_no_clock.sdc
# Constraints without a clock on port clk
# ---------------------------------------------------------------------------

current_design mux64
create_clock -name other -period 2.5000 [get_ports {other}]
