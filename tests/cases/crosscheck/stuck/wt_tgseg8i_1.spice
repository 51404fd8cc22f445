* wt_tgseg8i_1 with Y held high, a case of a select that never reaches D
.subckt wt_tgseg8i_1 Y A0 A1 A2 A3 A4 A5 A6 A7 S0 S0_N S1 S1_N S2 S2_N VDD VSS
X0 Y VSS VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 VSS S0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 VDD S0_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends wt_tgseg8i_1
