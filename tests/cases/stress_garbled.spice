* A device line with a word after its parameters
.subckt plest_lsdn12_1 A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u stray
.ends plest_lsdn12_1
