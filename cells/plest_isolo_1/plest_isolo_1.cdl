* plest_isolo_1 isolation cell, clamps low

.SUBCKT plest_isolo_1 A ISO Y VDD VDDL VSS
*.PININFO A:I ISO:I Y:O VDD:B VDDL:B VSS:B
* enable = !ISO
MNI enable ISO VSS VSS sg13_hv_nmos m=1 w=1.12u l=600.00n ng=2
MPI enable ISO VDD VDD sg13_hv_pmos m=1 w=1.26u l=500.00n ng=2
* gated = !(A & enable); the enable nMOS cuts the pull-down while ISO is high
MNA gated A stack VSS sg13_hv_nmos m=1 w=1.12u l=600.00n ng=2
MNE stack enable VSS VSS sg13_hv_nmos m=1 w=1.12u l=600.00n ng=2
MPA gated A VDD VDD sg13_hv_pmos m=1 w=1.26u l=500.00n ng=2
MPE gated enable VDD VDD sg13_hv_pmos m=1 w=1.26u l=500.00n ng=2
* output inverter
MNY Y gated VSS VSS sg13_hv_nmos m=1 w=1.12u l=600.00n ng=2
MPY Y gated VDD VDD sg13_hv_pmos m=1 w=1.26u l=500.00n ng=2
.ENDS
