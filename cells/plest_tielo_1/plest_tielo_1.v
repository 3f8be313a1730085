// plest_tielo_1 constant zero
`timescale 1ns/1ps
`celldefine
module plest_tielo_1 (Y);

	output Y;

	buf (Y, 1'b0);

endmodule
`endcelldefine
