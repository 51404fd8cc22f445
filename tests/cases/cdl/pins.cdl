* Pin directions for the pininfo tests

.SUBCKT good_mux Y A0 A1 S S_N VDD VSS
*.PININFO A0:I A1:I S:I S_N:I Y:O VDD:B VSS:B
.ENDS

.SUBCKT no_info Y A VDD VSS
.ENDS

.SUBCKT full_info Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS

.SUBCKT short_info Y A VDD VSS
*.PININFO A:I Y:O VDD:B
.ENDS

.SUBCKT bad_code Y A VDD VSS
*.PININFO A:I Y:Q VDD:B VSS:B
.ENDS

