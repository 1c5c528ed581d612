// ----------------------------------------------------------------------------------------------
// mux.v: read-bypass mux bit on zu_rmux_x1
// ----------------------------------------------------------------------------------------------

`timescale 1ns/1ps
module zu_bypass_mux (input S, input S_N, input A, input B, output Y_N);
  zu_rmux_x1 gate (.A1(S), .A2(A), .B1(S_N), .B2(B), .Y(Y_N));
endmodule
