* ---------------------------------------------------------------------------
* case_inv_inside_low.spice
* Inverter at 0.87 and 1.31 um, about 0.85 times inv_1
* ---------------------------------------------------------------------------
.subckt case_inv_inside_low Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2958p pd=2.42u as=0.2958p ps=2.42u w=0.87u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.4454p pd=3.3u as=0.4454p ps=3.3u w=1.31u l=0.13u pre_layout=0
.ends case_inv_inside_low
