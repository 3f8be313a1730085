// plest_lsup24_1 stacked up-shifter
`timescale 1ns/1ps
`celldefine
module plest_lsup24_1 (A, Y);

	input A;
	output Y;

	buf (Y, A);

endmodule
`endcelldefine
