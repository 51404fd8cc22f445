* ---------------------------------------------------------------------------
* case_inv_weak_up.spice
* Inverter with a narrow PMOS, pull-up the greater
* ---------------------------------------------------------------------------
.subckt case_inv_weak_up Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.3094p pd=2.5u as=0.3094p ps=2.5u w=0.91u l=0.13u pre_layout=0
.ends case_inv_weak_up
