************************************************************************
* case_pin_pad
* Two pin pads and no devices, for the LEF of a pin of several boxes
************************************************************************

.SUBCKT case_pin_pad A B VDD VSS
*.PININFO A:I B:O VDD:B VSS:B
.ENDS
