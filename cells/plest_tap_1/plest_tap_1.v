// plest_tap_1 row-end tap
`timescale 1ns/1ps
`celldefine
module plest_tap_1 ();
endmodule
`endcelldefine
