// ----------------------------------------------------------------------------------------------
// icarus_lat_swapped.v: deliberate test bug, bit latch transparent while WL is low
// ----------------------------------------------------------------------------------------------
`timescale 1ns/1ps
module icarus_lat_swapped (QN, D, WL, WLB);
  output QN;
  input  D, WL, WLB;
  reg    QN;
  always @(*)
    if (!WL) QN <= ~D;
endmodule
