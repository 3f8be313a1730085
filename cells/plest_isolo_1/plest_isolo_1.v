// plest_isolo_1 isolation cell, clamps low
`timescale 1ns/1ps
`celldefine
module plest_isolo_1 (A, ISO, Y);

	input A;
	input ISO;
	output Y;

	wire enable;

	not (enable, ISO);
	and (Y, A, enable);

endmodule
`endcelldefine
