// ----------------------------------------------------------------------------------------------
// blocksim_late_enable.v: glue netlist with a deep hold-latch enable
// ----------------------------------------------------------------------------------------------

`timescale 1ns/1ps
module zu_glue (
  input         CLK,
  input         WE,
  input  [3:0]  WADDR,
  input  [7:0]  WDATA,
  input  [3:0]  RADDR,
  output [7:0]  RDATA,

  output        ARRAY_CLK,
  output [15:0] ARRAY_WE,
  output [7:0]  ARRAY_WDATA,
  output [15:0] ARRAY_RWL,
  input  [7:0]  ARRAY_RDATA
);

  // ------------------------------------------------------------------------------------------
  // Clock tree
  // ------------------------------------------------------------------------------------------

  // The registers and the hold latches' enable both sit two buffers from CLK, and the latches'
  // word line six more behind the enable.
  wire [1:0] register_clock;
  wire [1:0] enable_clock;
  wire [6:0] word_line;
  wire       word_line_b;

  sg13g2_buf_4 register_root (.A(CLK),               .X(register_clock[0]));
  sg13g2_buf_4 register_leaf (.A(register_clock[0]), .X(register_clock[1]));
  sg13g2_buf_4 enable_root   (.A(CLK),               .X(enable_clock[0]));
  sg13g2_buf_4 enable_leaf   (.A(enable_clock[0]),   .X(enable_clock[1]));

  zu_hold_enable hold_enable (.CLK(enable_clock[1]), .WL(word_line[0]), .WLB(word_line_b));

  genvar index;
  generate
    for (index = 0; index < 6; index = index + 1) begin : word_line_tree
      sg13g2_buf_4 buffer (.A(word_line[index]), .X(word_line[index + 1]));
    end
  endgenerate

  // ------------------------------------------------------------------------------------------
  // Input registers
  // ------------------------------------------------------------------------------------------

  wire       write_enable;
  wire [3:0] write_address;
  wire [7:0] write_data;
  wire [3:0] read_address;
  wire [16:0] register_d = {WE, WADDR, WDATA, RADDR};
  wire [16:0] register_q;

  assign {write_enable, write_address, write_data, read_address} = register_q;

  generate
    for (index = 0; index < 17; index = index + 1) begin : input_register
      sg13g2_dfrbpq_1 flop (.CLK(register_clock[1]), .D(register_d[index]), .RESET_B(1'b1),
                            .Q(register_q[index]));
    end
  endgenerate

  // ------------------------------------------------------------------------------------------
  // Address decoders, write clock and write data
  // ------------------------------------------------------------------------------------------

  zu_decode4 write_decoder (.A(write_address), .Y(ARRAY_WE));
  zu_decode4 read_decoder  (.A(read_address),  .Y(ARRAY_RWL));

  zu_clock_gate write_clock_gate (.CLK(CLK), .EN(write_enable), .GCLK(ARRAY_CLK));

  wire [7:0] write_data_n;

  generate
    for (index = 0; index < 8; index = index + 1) begin : hold
      sg13g2_inv_1  complement (.A(write_data[index]), .Y(write_data_n[index]));
      zu_hold_latch latch      (.WL(word_line[6]), .WLB(word_line_b), .D(write_data_n[index]),
                                .QN(ARRAY_WDATA[index]));
    end
  endgenerate

  // ------------------------------------------------------------------------------------------
  // Read bypass
  // ------------------------------------------------------------------------------------------

  wire bypass   = write_enable & (write_address == read_address);
  wire bypass_n = ~bypass;
  wire [7:0] rdata_n;

  generate
    for (index = 0; index < 8; index = index + 1) begin : bypass_mux
      zu_bypass_mux mux (.S(bypass), .S_N(bypass_n), .A(write_data[index]), .B(ARRAY_RDATA[index]),
                         .Y_N(rdata_n[index]));
    end
  endgenerate

  assign RDATA = ~rdata_n;

endmodule
