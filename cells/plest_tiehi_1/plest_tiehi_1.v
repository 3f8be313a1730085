// plest_tiehi_1 constant one
`timescale 1ns/1ps
`celldefine
module plest_tiehi_1 (Y);

	output Y;

	buf (Y, 1'b1);

endmodule
`endcelldefine
