// plest_fill_2 filler
`timescale 1ns/1ps
`celldefine
module plest_fill_2 ();
endmodule
`endcelldefine
