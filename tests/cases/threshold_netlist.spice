* ports of a cell split over continuation lines
.subckt other_cell A Y VDD VSS
.ends other_cell
.SUBCKT plest_lsdn12_1 VSS A
+ Y VDD
.ends plest_lsdn12_1
