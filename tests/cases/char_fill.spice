* plest_fill_1 test netlist
.subckt plest_fill_1 VDD VSS
Cw0 VDD VSS 6e-17
.ends plest_fill_1
