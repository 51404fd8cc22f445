************************************************************************
* wt_tgmux2_1
* Bare transmission-gate 2:1 mux, Y = S ? A1 : A0
************************************************************************

.SUBCKT wt_tgmux2_1 Y A0 A1 S S_N VDD VSS
*.PININFO A0:I A1:I S:I S_N:I Y:O VDD:B VSS:B
MN0 Y S_N A0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y S A0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 Y S A1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 Y S_N A1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
