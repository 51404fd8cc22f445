* ---------------------------------------------------------------------------
* case_inv_inside_high.spice
* Inverter at 0.64 and 0.95 um, about 1.17 times inv_1
* ---------------------------------------------------------------------------
.subckt case_inv_inside_high Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.323p pd=2.58u as=0.323p ps=2.58u w=0.95u l=0.13u pre_layout=0
.ends case_inv_inside_high
