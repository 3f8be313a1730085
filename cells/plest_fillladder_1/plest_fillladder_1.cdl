* plest_fillladder_1 ladder-row filler

.SUBCKT plest_fillladder_1 VDD VBIAS VSS
*.PININFO VDD:B VBIAS:B VSS:B
.ENDS
