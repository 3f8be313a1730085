* hv cell that the net table does not list

.SUBCKT lengths_unlisted A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=400.00n l=600.00n ng=1
.ENDS
