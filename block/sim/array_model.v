// ----------------------------------------------------------------------------------------------
// array_model.v: behavioural 16 by 8 latch array
// ----------------------------------------------------------------------------------------------

`timescale 1ns/1ps
module zu_array_model (
  input             CLK,
  input      [15:0] WE,
  input      [7:0]  WDATA,
  input      [15:0] RWL,
  output reg [7:0]  RDATA
);

  // Delay WE and WDATA by 1 ps against the zero-delay word clocks, which stands for the hold time
  // that the macro's Liberty will state.
  wire [15:0] word_enable;
  wire [7:0]  word_data;

  assign #0.001 word_enable = WE;
  assign #0.001 word_data   = WDATA;

  // ------------------------------------------------------------------------------------------
  // Word clock gates and bit latches
  // ------------------------------------------------------------------------------------------

  reg  [15:0]  enable_latch;
  reg  [127:0] contents;
  wire [15:0]  word_clock = {16{CLK}} & enable_latch;

  genvar word;
  generate
    for (word = 0; word < 16; word = word + 1) begin : row
      // Word clock gate
      always @*
        if (!CLK)
          enable_latch[word] = word_enable[word];

      // Bit latches
      always @*
        if (word_clock[word])
          contents[8 * word +: 8] = word_data;
    end
  endgenerate

  // ------------------------------------------------------------------------------------------
  // Read port
  // ------------------------------------------------------------------------------------------

  // Read word lines that are not one-hot read X
  integer line;

  always @* begin
    RDATA = 8'bx;
    for (line = 0; line < 16; line = line + 1)
      if (RWL === (16'd1 << line))
        RDATA = contents[8 * line +: 8];
  end

endmodule
