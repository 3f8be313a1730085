// plest_lsdn12_1 down-shifter
`timescale 1ns/1ps
`celldefine
module plest_lsdn12_1 (A, Y);

	input A;
	output Y;

	buf (Y, A);

endmodule
`endcelldefine
