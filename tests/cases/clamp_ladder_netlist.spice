* Ladder clamp test netlist: schematic lines, a continuation and a second cell
.SUBCKT plest_tapladder_1 VDD VBIAS VSS
*.PININFO VDD:B VBIAS:B VSS:B
MN1 VDD VDD middle VSS sg13_lv_nmos m=1 w=300.00n
+ l=130.00n ng=1
MP1 VSS VSS middle VDD sg13_lv_pmos m=1 w=800.00n l=1.000u ng=1
C1 middle VSS 1f
.ENDS
.SUBCKT plest_other A B
MN1 A B A B sg13_lv_nmos w=1u l=1u
.ENDS
