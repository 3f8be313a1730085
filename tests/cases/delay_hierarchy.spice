* a buffer built from a subcell, its ports split over continuation lines
.subckt part_inv IN OUT VDD VSS
X0 OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 OUT IN VDD VDD sg13_lv_pmos w=0.7u l=0.13u
.ends part_inv
.SUBCKT part_buf X
+ A VDD VSS
X0 A inner VDD VSS part_inv
Xout inner X VDD VSS PART_INV
.ends part_buf
