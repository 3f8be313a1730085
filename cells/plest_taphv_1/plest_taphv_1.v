// plest_taphv_1 high-row end cell
`timescale 1ns/1ps
`celldefine
module plest_taphv_1 ();
endmodule
`endcelldefine
