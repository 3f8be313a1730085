* hv devices exactly at their lengths, split over continuation lines

.SUBCKT lengths_at_limit A Y
+ VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=400.00n
+ l=600.00n ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=800.00n l=0.5u ng=1
.ENDS
