* ---------------------------------------------------------------------------
* case_inv_past_low.spice
* Inverter at 0.94 and 1.43 um, about 0.78 times inv_1
* ---------------------------------------------------------------------------
.subckt case_inv_past_low Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.3196p pd=2.56u as=0.3196p ps=2.56u w=0.94u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.4862p pd=3.54u as=0.4862p ps=3.54u w=1.43u l=0.13u pre_layout=0
.ends case_inv_past_low
