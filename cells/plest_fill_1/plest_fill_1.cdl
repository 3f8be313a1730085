* plest_fill_1 filler

.SUBCKT plest_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
