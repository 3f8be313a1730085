* Device line with a field the reader cannot parse

.SUBCKT plest_case_2 Y VDD VSS
MN0 Y VSS VSS VSS sg13_lv_nmos m=1 w500n l=130.00n
.ENDS
