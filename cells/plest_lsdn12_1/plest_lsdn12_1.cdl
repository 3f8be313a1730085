* plest_lsdn12_1 down-shifter

.SUBCKT plest_lsdn12_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 inverted A VSS VSS sg13_hv_nmos m=1 w=400.00n l=600.00n ng=1
MP0 inverted A VDD VDD sg13_hv_pmos m=1 w=2.400u l=500.00n ng=4
MN1 Y inverted VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP1 Y inverted VDD VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
.ENDS
