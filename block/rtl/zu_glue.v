// ----------------------------------------------------------------------------------------------
// zu_glue.v: write and read glue of the register-file block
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
  // Input registers
  // ------------------------------------------------------------------------------------------

  // WDATA is taken on the same edge as the write address, so the hold latches pass this cycle's
  // data while CLK is low and the word written after the next edge gets its own data.
  reg       write_enable;
  reg [3:0] write_address;
  reg [7:0] write_data;
  reg [3:0] read_address;

  always @(posedge CLK) begin
    write_enable  <= WE;
    write_address <= WADDR;
    write_data    <= WDATA;
    read_address  <= RADDR;
  end

  // ------------------------------------------------------------------------------------------
  // Address decoders
  // ------------------------------------------------------------------------------------------

  zu_decode4 write_decoder (.A(write_address), .Y(ARRAY_WE));
  zu_decode4 read_decoder  (.A(read_address),  .Y(ARRAY_RWL));

  // ------------------------------------------------------------------------------------------
  // Write clock and write data
  // ------------------------------------------------------------------------------------------

  zu_clock_gate write_clock_gate (.CLK(CLK), .EN(write_enable), .GCLK(ARRAY_CLK));

  // The hold latches invert, so they take the complement of the registered write data and pass
  // the data itself to ARRAY_WDATA.
  wire       hold_wl;
  wire       hold_wlb;
  wire [7:0] write_data_n = ~write_data;

  zu_hold_enable hold_enable (.CLK(CLK), .WL(hold_wl), .WLB(hold_wlb));

  genvar index;
  generate
    for (index = 0; index < 8; index = index + 1) begin : hold
      zu_hold_latch latch (.WL(hold_wl), .WLB(hold_wlb), .D(write_data_n[index]), .QN(ARRAY_WDATA[index]));
    end
  endgenerate

  // ------------------------------------------------------------------------------------------
  // Read bypass
  // ------------------------------------------------------------------------------------------

  // A read of the word that is written in the same cycle returns the registered write data,
  // because the array takes that word only in the high phase after the next edge.
  wire       bypass = write_enable & (write_address == read_address);
  wire       bypass_n;
  wire [7:0] rdata_n;

  zu_inv bypass_inverter (.A(bypass), .Y(bypass_n));

  generate
    for (index = 0; index < 8; index = index + 1) begin : bypass_mux
      zu_bypass_mux mux (
        .S     (bypass),
        .S_N   (bypass_n),
        .A     (write_data[index]),
        .B     (ARRAY_RDATA[index]),
        .Y_N   (rdata_n[index])
      );
    end
  endgenerate

  assign RDATA = ~rdata_n;

endmodule
