* Two-stage down-shifter for the schematic reader

.SUBCKT plest_case_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 inverted A VSS VSS sg13_hv_nmos m=1 w=500.00n l=600.00n ng=1
MP0 inverted A VDD VDD sg13_hv_pmos m=1 w=1.000u
+ l=500.00n ng=1
MN1 Y inverted VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 Y inverted VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP2 Y inverted VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS
