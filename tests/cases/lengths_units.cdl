* one length in three notations, and an hv subcircuit call

.SUBCKT lengths_units A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=400.00n l=6e-7 ng=1
MN1 Y A VSS VSS sg13_hv_nmos m=1 w=400.00n l=0.6u ng=1
XMN2 Y A VSS VSS sg13_hv_nmos w=400.00n l=590n ng=1
.ENDS
