* ---------------------------------------------------------------------------
* case_truncated.spice
* An inverter cut off inside its PMOS line
* ---------------------------------------------------------------------------
.subckt case_truncated Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pm
