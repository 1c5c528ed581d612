// ----------------------------------------------------------------------------------------------
// roles.v: glue roles of the library's row cells
// ----------------------------------------------------------------------------------------------

// Kit cells stand in for zu_nand2_x1, zu_nor2_x1, zu_wcg_x1 and zu_wld_x1 until those are built.
// Each role names its stand-in once, here.

`timescale 1ns/1ps

// ----------------------------------------------------------------------------------------------
// 4 to 16 decoder
// ----------------------------------------------------------------------------------------------

// Two 2 to 4 predecoders of NAND2 give active-low pairs, and a NOR2 of one pair from each gives
// the active-high word line.
module zu_decode4 (
  input  [3:0]  A,
  output [15:0] Y
);
  wire [3:0] a_n = ~A;
  wire [3:0] low_n;
  wire [3:0] high_n;

  genvar code, word;
  generate
    for (code = 0; code < 4; code = code + 1) begin : predecode
      zu_nand2 low  (.A((code % 2) ? A[0] : a_n[0]), .B((code / 2) ? A[1] : a_n[1]), .Y(low_n[code]));
      zu_nand2 high (.A((code % 2) ? A[2] : a_n[2]), .B((code / 2) ? A[3] : a_n[3]), .Y(high_n[code]));
    end
    for (word = 0; word < 16; word = word + 1) begin : decode
      zu_nor2 gate (.A(low_n[word % 4]), .B(high_n[word / 4]), .Y(Y[word]));
    end
  endgenerate
endmodule

// ----------------------------------------------------------------------------------------------
// Write-data hold latch
// ----------------------------------------------------------------------------------------------

// Transparent while WL is high, QN = !D
module zu_hold_latch (input WL, input WLB, input D, output QN);
  zu_lat_x1 latch (.D(D), .WL(WL), .WLB(WLB), .QN(QN));
endmodule

// ----------------------------------------------------------------------------------------------
// Bypass select
// ----------------------------------------------------------------------------------------------

module zu_inv (input A, output Y);
  zu_inv_x1 inverter (.A(A), .Y(Y));
endmodule

// ----------------------------------------------------------------------------------------------
// Stand-ins
// ----------------------------------------------------------------------------------------------

module zu_nand2 (input A, input B, output Y);
  sg13g2_nand2_1 stand_in (.A(A), .B(B), .Y(Y));
endmodule

module zu_nor2 (input A, input B, output Y);
  sg13g2_nor2_1 stand_in (.A(A), .B(B), .Y(Y));
endmodule

// Enable pair of the hold latches, open while CLK is low, so they hold through the high phase in
// which the array writes. WLB is buffered from CLK rather than inverted from WL, because an
// inverter would make WLB lag WL by a whole stage and let the pMOS of each pass gate take the next
// data.
module zu_hold_enable (input CLK, output WL, output WLB);
  sg13g2_inv_1 stand_in_wl  (.A(CLK), .Y(WL));
  sg13g2_buf_1 stand_in_wlb (.A(CLK), .X(WLB));
endmodule

// Enable caught while CLK is low, then ANDed with CLK
module zu_clock_gate (input CLK, input EN, output GCLK);
  sg13g2_lgcp_1 stand_in (.CLK(CLK), .GATE(EN), .GCLK(GCLK));
endmodule
