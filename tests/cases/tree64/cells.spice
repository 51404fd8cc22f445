* ---------------------------------------------------------------------------
* cells.spice
* Stub subcircuits of the five tree cells, ports only, for the tree64 tests
* ---------------------------------------------------------------------------

.subckt wt_tgmux2_1 Y A0 A1 S S_N VDD VSS
* stub
.ends wt_tgmux2_1

.subckt wt_tmux2i_1 Y A0 A1 S S_N VDD VSS
* stub
.ends wt_tmux2i_1

.SUBCKT wt_tgseg8i_1 Y A0 A1 A2 A3 A4 A5 A6 A7
+ S0 S0_N S1 S1_N
+ S2 S2_N VDD VSS
* stub
.ends wt_tgseg8i_1

.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
* stub
.ends sg13g2_mux2_1

.subckt sg13g2_mux4_1 X A0 A1 A2 A3 S0 S1 VDD VSS
* stub
.ends sg13g2_mux4_1
