* plest_taphv_1 high-row end cell

.SUBCKT plest_taphv_1 VDD VDDL VSS
*.PININFO VDD:B VDDL:B VSS:B
.ENDS
