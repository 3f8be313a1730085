* plest_fillladder_4 ladder-row filler

.SUBCKT plest_fillladder_4 VDD VBIAS VSS
*.PININFO VDD:B VBIAS:B VSS:B
.ENDS
