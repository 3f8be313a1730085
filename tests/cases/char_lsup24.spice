* Test case: a ladder cell's ports, with one device in each half
.subckt plest_lsup24_1 A Y VDD VBIAS VSS
X0 inner A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 Y VBIAS inner VSS sg13_lv_nmos w=1u l=0.13u
X2 Y VBIAS VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends plest_lsup24_1
