* hv devices at minimum length that touch only core nets

.SUBCKT lengths_core_gate A Y VDD VSS
MN0 inner Y VSS VSS sg13_hv_nmos m=1 w=400.00n l=450.00n ng=1
MP0 inner Y VDD VDD sg13_hv_pmos m=1 w=800.00n l=400.00n ng=1
MN1 Y A VSS VSS sg13_hv_nmos m=1 w=400.00n l=600.00n ng=1
.ENDS
