// ----------------------------------------------------------------------------------------------
// icarus_aoi22_swapped.v: deliberate test bug, AOI22 with A2 and B1 swapped
// ----------------------------------------------------------------------------------------------
`timescale 1ns/1ps
module icarus_aoi22_swapped (Y, A1, A2, B1, B2);
  output Y;
  input  A1, A2, B1, B2;
  assign Y = ~((A1 & B1) | (A2 & B2));
endmodule
