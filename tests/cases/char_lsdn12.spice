* plest_lsdn12_1 test netlist
.subckt plest_lsdn12_1 A Y VDD
+ VSS
X0 inverted A VSS VSS sg13_hv_nmos w=0.5u l=0.6u
X1 inverted A VDD VDD sg13_hv_pmos w=1u l=0.5u
X2 Y inverted VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 Y inverted VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 A VSS 0.3f
.ends plest_lsdn12_1
