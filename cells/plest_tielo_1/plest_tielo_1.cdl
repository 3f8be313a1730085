* plest_tielo_1 constant zero

.SUBCKT plest_tielo_1 Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN0 Y HI VSS VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=1
MP0 HI Y VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
.ENDS
