* plest_fill_4 filler

.SUBCKT plest_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
