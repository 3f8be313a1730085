* Stand-in for plest_lsup24_1: a ratioed stacked inverter on the ladder
.subckt plest_lsup24_1 A Y VDD VBIAS VSS
MN1 lower A VSS VSS sg13_lv_nmos w=1.0u l=0.13u
MN2 Y VBIAS lower VSS sg13_lv_nmos w=1.0u l=0.13u
MP2 Y VBIAS upper VDD sg13_lv_pmos w=0.3u l=0.13u
MP1 upper VBIAS VDD VDD sg13_lv_pmos w=0.15u l=1.0u
CY Y VSS 1f
.ends plest_lsup24_1
