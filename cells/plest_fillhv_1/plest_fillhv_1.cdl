* plest_fillhv_1 high-row filler

.SUBCKT plest_fillhv_1 VDD VDDL VSS
*.PININFO VDD:B VDDL:B VSS:B
.ENDS
