// plest_fillhv_4 high-row filler
`timescale 1ns/1ps
`celldefine
module plest_fillhv_4 ();
endmodule
`endcelldefine
