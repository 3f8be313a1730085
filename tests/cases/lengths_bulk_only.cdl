* hv pMOS whose well alone sits on a high net

.SUBCKT lengths_bulk_only A Y HIGH VSS
MP0 Y A VSS HIGH sg13_hv_pmos m=1 w=800.00n l=400.00n ng=1
.ENDS
