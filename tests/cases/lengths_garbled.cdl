* hv device line with its length cut off

.SUBCKT lengths_garbled A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=400.00n l= ng=1
.ENDS
