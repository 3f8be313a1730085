// plest_fillladder_4 ladder-row filler
`timescale 1ns/1ps
`celldefine
module plest_fillladder_4 ();
endmodule
`endcelldefine
