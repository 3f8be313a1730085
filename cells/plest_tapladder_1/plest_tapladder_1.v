// plest_tapladder_1 ladder row-end cell with VBIAS clamp
`timescale 1ns/1ps
`celldefine
module plest_tapladder_1 ();
endmodule
`endcelldefine
