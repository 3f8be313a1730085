* two cells that nothing instantiates
.subckt first_cell A Y VDD VSS
.ends first_cell
.subckt second_cell A Y VDD VSS
.ends second_cell
