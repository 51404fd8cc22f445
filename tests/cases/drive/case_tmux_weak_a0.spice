* ---------------------------------------------------------------------------
* case_tmux_weak_a0.spice
* The case_tmux stacks of A0 at 0.61 and 0.91 um
* ---------------------------------------------------------------------------
.subckt case_tmux_weak_a0 Y A0 A1 S S_N VDD VSS
X0 Y A0 n0a VSS sg13_lv_nmos ad=0.2074p pd=1.9u as=0.2074p ps=1.9u w=0.61u l=0.13u pre_layout=0
X1 n0a S_N VSS VSS sg13_lv_nmos ad=0.2074p pd=1.9u as=0.2074p ps=1.9u w=0.61u l=0.13u pre_layout=0
X2 Y A0 n0b VSS sg13_lv_nmos ad=0.2074p pd=1.9u as=0.2074p ps=1.9u w=0.61u l=0.13u pre_layout=0
X3 n0b S_N VSS VSS sg13_lv_nmos ad=0.2074p pd=1.9u as=0.2074p ps=1.9u w=0.61u l=0.13u pre_layout=0
X4 Y A1 n1a VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X5 n1a S VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X6 Y A1 n1b VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X7 n1b S VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X8 Y A0 p0a VDD sg13_lv_pmos ad=0.3094p pd=2.5u as=0.3094p ps=2.5u w=0.91u l=0.13u pre_layout=0
X9 p0a S VDD VDD sg13_lv_pmos ad=0.3094p pd=2.5u as=0.3094p ps=2.5u w=0.91u l=0.13u pre_layout=0
X10 Y A0 p0b VDD sg13_lv_pmos ad=0.3094p pd=2.5u as=0.3094p ps=2.5u w=0.91u l=0.13u pre_layout=0
X11 p0b S VDD VDD sg13_lv_pmos ad=0.3094p pd=2.5u as=0.3094p ps=2.5u w=0.91u l=0.13u pre_layout=0
X12 Y A1 p1a VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X13 p1a S_N VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X14 Y A1 p1b VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X15 p1b S_N VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
.ends case_tmux_weak_a0
