* Two sg13_lv devices whose gates sit at VDD and at half of it
.subckt plest_lsdn12_1 A Y VDD VSS
RTOP VDD middle 10k
RBOTTOM middle VSS 10k
RLOAD Y VSS 10k
CINPUT A VSS 1f
XFULL VDD VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XHALF VDD middle VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends plest_lsdn12_1
