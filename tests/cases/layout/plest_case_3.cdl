* Subcircuit named for another cell

.SUBCKT plest_other Y VDD VSS
.ENDS
