************************************************************************
* wt_tmux2i_1
* Tri-state-inverter 2:1 mux, Y = !(S ? A1 : A0)
************************************************************************

* Each stacked device is twice the standard width, drawn as two parallel
* stacks of standard width whose middle nodes are not joined.

.SUBCKT wt_tmux2i_1 Y A0 A1 S S_N VDD VSS
*.PININFO A0:I A1:I S:I S_N:I Y:O VDD:B VSS:B
MN0 Y A0 n0a VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n0a S_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y A0 n0b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n0b S_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Y A1 n1a VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 n1a S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 Y A1 n1b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 n1b S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A0 p0a VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p0a S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y A0 p0b VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 p0b S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y A1 p1a VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 p1a S_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP6 Y A1 p1b VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP7 p1b S_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
