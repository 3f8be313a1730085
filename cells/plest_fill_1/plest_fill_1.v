// plest_fill_1 filler
`timescale 1ns/1ps
`celldefine
module plest_fill_1 ();
endmodule
`endcelldefine
