* Stand-in for plest_tapladder_1: two diode-connected stacks hold VBIAS
.subckt plest_tapladder_1 VDD VBIAS VSS
MU1 VDD VDD upper VSS sg13_lv_nmos w=0.15u l=1.0u
MU2 upper upper VBIAS VSS sg13_lv_nmos w=0.15u l=1.0u
ML1 VBIAS VBIAS lower VSS sg13_lv_nmos w=0.15u l=1.0u
ML2 lower lower VSS VSS sg13_lv_nmos w=0.15u l=1.0u
.ends plest_tapladder_1
