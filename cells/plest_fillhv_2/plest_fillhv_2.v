// plest_fillhv_2 high-row filler
`timescale 1ns/1ps
`celldefine
module plest_fillhv_2 ();
endmodule
`endcelldefine
