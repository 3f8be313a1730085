* plest_fillladder_2 ladder-row filler

.SUBCKT plest_fillladder_2 VDD VBIAS VSS
*.PININFO VDD:B VBIAS:B VSS:B
.ENDS
