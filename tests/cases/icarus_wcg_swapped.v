// ----------------------------------------------------------------------------------------------
// icarus_wcg_swapped.v: deliberate test bug, clock gate latch open while CLK is high
// ----------------------------------------------------------------------------------------------
`timescale 1ns/1ps
module icarus_wcg_swapped (GCLK, CLK, GATE);
  output GCLK;
  input  CLK, GATE;
  reg    enabled;
  always @(*)
    if (CLK) enabled <= GATE;
  assign GCLK = CLK & enabled;
endmodule
