* ---------------------------------------------------------------------------
* case_inv_past_high.spice
* Inverter at 0.61 and 0.91 um, about 1.23 times inv_1
* ---------------------------------------------------------------------------
.subckt case_inv_past_high Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2074p pd=1.9u as=0.2074p ps=1.9u w=0.61u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.3094p pd=2.5u as=0.3094p ps=2.5u w=0.91u l=0.13u pre_layout=0
.ends case_inv_past_high
