************************************************************************
* wt_tgseg8i_1
* 8:1 segment, two TG levels closed by a TRI level, Y = !(selected A)
************************************************************************

* Level 1 selects with S0 into m0 to m3, level 2 with S1 into q0 and q1,
* and the tri-state level with S2 drives Y. TG devices are at the standard
* width. Each stacked TRI device is twice the standard width, drawn as two
* parallel stacks of standard width whose middle nodes are not joined.

.SUBCKT wt_tgseg8i_1 Y A0 A1 A2 A3 A4 A5 A6 A7 S0 S0_N S1 S1_N S2 S2_N VDD VSS
*.PININFO A0:I A1:I A2:I A3:I A4:I A5:I A6:I A7:I S0:I S0_N:I S1:I S1_N:I S2:I S2_N:I Y:O VDD:B VSS:B
MN0 m0 S0_N A0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 m0 S0 A0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 m0 S0 A1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 m0 S0_N A1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 m1 S0_N A2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 m1 S0 A2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 m1 S0 A3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 m1 S0_N A3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 m2 S0_N A4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 m2 S0 A4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 m2 S0 A5 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 m2 S0_N A5 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN6 m3 S0_N A6 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 m3 S0 A6 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN7 m3 S0 A7 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 m3 S0_N A7 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN8 q0 S1_N m0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP8 q0 S1 m0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN9 q0 S1 m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP9 q0 S1_N m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN10 q1 S1_N m2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP10 q1 S1 m2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN11 q1 S1 m3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP11 q1 S1_N m3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN12 Y q0 n0a VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN13 n0a S2_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN14 Y q0 n0b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN15 n0b S2_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN16 Y q1 n1a VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN17 n1a S2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN18 Y q1 n1b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN19 n1b S2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP12 Y q0 p0a VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP13 p0a S2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP14 Y q0 p0b VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP15 p0b S2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP16 Y q1 p1a VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP17 p1a S2_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP18 Y q1 p1b VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP19 p1b S2_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
