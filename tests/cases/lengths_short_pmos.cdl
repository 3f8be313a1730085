* hv pMOS just short of its length on a high net

.SUBCKT lengths_short_pmos A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=400.00n l=600.00n ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=800.00n l=0.49u ng=1
.ENDS
