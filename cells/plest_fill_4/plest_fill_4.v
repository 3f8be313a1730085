// plest_fill_4 filler
`timescale 1ns/1ps
`celldefine
module plest_fill_4 ();
endmodule
`endcelldefine
