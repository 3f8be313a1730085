// plest_fillhv_1 high-row filler
`timescale 1ns/1ps
`celldefine
module plest_fillhv_1 ();
endmodule
`endcelldefine
