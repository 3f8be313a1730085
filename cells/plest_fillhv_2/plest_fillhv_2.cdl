* plest_fillhv_2 high-row filler

.SUBCKT plest_fillhv_2 VDD VDDL VSS
*.PININFO VDD:B VDDL:B VSS:B
.ENDS
