// plest_fillladder_2 ladder-row filler
`timescale 1ns/1ps
`celldefine
module plest_fillladder_2 ();
endmodule
`endcelldefine
