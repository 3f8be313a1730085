* plest_tapladder_1 ladder row-end cell with VBIAS clamp

.SUBCKT plest_tapladder_1 VDD VBIAS VSS
*.PININFO VDD:B VBIAS:B VSS:B
* upper clamp: three nMOS diodes from VDD down to VBIAS, each two segments
MN1 VDD VDD upper1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN2 upper1 VDD upper2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN3 upper2 upper2 upper3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4 upper3 upper2 upper4 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN5 upper4 upper4 upper5 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN6 upper5 upper4 VBIAS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* lower clamp: three pMOS diodes from VBIAS down to VSS, in the VDD well
MP1 lower1 lower1 VBIAS VDD sg13_lv_pmos m=1 w=800.00n l=1.000u ng=1
MP2 lower2 lower2 lower1 VDD sg13_lv_pmos m=1 w=800.00n l=1.000u ng=1
MP3 VSS VSS lower2 VDD sg13_lv_pmos m=1 w=800.00n l=1.000u ng=1
* divider capacitors: VBIAS to VDD and VBIAS to VSS
MP4 VDD VBIAS VDD VDD sg13_lv_pmos m=1 w=1.000u l=4.000u ng=1
MP5 VBIAS VSS VBIAS VDD sg13_lv_pmos m=1 w=1.200u l=4.800u ng=1
.ENDS
