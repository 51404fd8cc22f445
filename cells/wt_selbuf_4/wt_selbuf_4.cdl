************************************************************************
* wt_selbuf_4
* Select buffer, S_N = !A from the first inverter, S = A from the second
************************************************************************

.SUBCKT wt_selbuf_4 S S_N A VDD VSS
*.PININFO A:I S:O S_N:O VDD:B VSS:B
MN0 S_N A VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MP0 S_N A VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MN1 S S_N VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MP1 S S_N VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
.ENDS
