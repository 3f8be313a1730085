* plest_fill_2 filler

.SUBCKT plest_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
