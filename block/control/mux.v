// ----------------------------------------------------------------------------------------------
// mux.v: read-bypass mux bit on the kit's AOI22, for the control run
// ----------------------------------------------------------------------------------------------

`timescale 1ns/1ps
module zu_bypass_mux (input S, input S_N, input A, input B, output Y_N);
  sg13g2_a22oi_1 gate (.A1(S), .A2(A), .B1(S_N), .B2(B), .Y(Y_N));
endmodule
