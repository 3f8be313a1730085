* plest_tap_1 row-end tap

.SUBCKT plest_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
