* plest_tiehi_1 constant one

.SUBCKT plest_tiehi_1 Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MP0 Y LO VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN0 LO Y VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
