* plest_isolo_1 without its VDDL port
.SUBCKT plest_isolo_1 A ISO Y VDD VSS
MNI enable ISO VSS VSS sg13_hv_nmos m=1 w=1.12u l=600.00n ng=2
MPI enable ISO VDD VDD sg13_hv_pmos m=1 w=1.26u l=500.00n ng=2
MNA gated A stack VSS sg13_hv_nmos m=1 w=1.12u l=600.00n ng=2
MNE stack enable VSS VSS sg13_hv_nmos m=1 w=1.12u l=600.00n ng=2
MPA gated A VDD VDD sg13_hv_pmos m=1 w=1.26u l=500.00n ng=2
MPE gated enable VDD VDD sg13_hv_pmos m=1 w=1.26u l=500.00n ng=2
MNY Y gated VSS VSS sg13_hv_nmos m=1 w=1.12u l=600.00n ng=2
MPY Y gated VDD VDD sg13_hv_pmos m=1 w=1.26u l=500.00n ng=2
.ENDS
