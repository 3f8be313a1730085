// plest_fillladder_1 ladder-row filler
`timescale 1ns/1ps
`celldefine
module plest_fillladder_1 ();
endmodule
`endcelldefine
