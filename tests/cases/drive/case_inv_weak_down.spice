* ---------------------------------------------------------------------------
* case_inv_weak_down.spice
* Inverter with a narrow NMOS, pull-down the greater
* ---------------------------------------------------------------------------
.subckt case_inv_weak_down Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
.ends case_inv_weak_down
