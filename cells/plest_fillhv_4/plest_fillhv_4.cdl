* plest_fillhv_4 high-row filler

.SUBCKT plest_fillhv_4 VDD VDDL VSS
*.PININFO VDD:B VDDL:B VSS:B
.ENDS
