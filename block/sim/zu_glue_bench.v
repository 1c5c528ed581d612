// ----------------------------------------------------------------------------------------------
// zu_glue_bench.v: glue and array model against a reference memory
// ----------------------------------------------------------------------------------------------

`timescale 1ns/1ps
module zu_glue_bench;

  parameter real    PERIOD   = 5.0;
  parameter real    DRIVE    = 1.0;        // inputs change this long after a rising edge
  parameter real    SAMPLE   = 4.5;        // RDATA is compared this long after a rising edge
  parameter integer CYCLES   = 4000;
  parameter integer SEED     = 20261220;
  parameter integer SHOWN    = 20;         // mismatch lines printed
  parameter integer DIRECTED = 20;         // cycles of the fill and the address 3 and 4 case

  // ------------------------------------------------------------------------------------------
  // Glue and array
  // ------------------------------------------------------------------------------------------

  reg        clock = 1'b0;
  reg        write_enable;
  reg  [3:0] write_address;
  reg  [7:0] write_data;
  reg  [3:0] read_address;
  wire [7:0] read_data;

  wire        array_clock;
  wire [15:0] array_write_enable;
  wire [7:0]  array_write_data;
  wire [15:0] array_word_lines;
  wire [7:0]  array_read_data;

  zu_glue glue (
    .CLK         (clock),
    .WE          (write_enable),
    .WADDR       (write_address),
    .WDATA       (write_data),
    .RADDR       (read_address),
    .RDATA       (read_data),
    .ARRAY_CLK   (array_clock),
    .ARRAY_WE    (array_write_enable),
    .ARRAY_WDATA (array_write_data),
    .ARRAY_RWL   (array_word_lines),
    .ARRAY_RDATA (array_read_data)
  );

  zu_array_model array (
    .CLK   (array_clock),
    .WE    (array_write_enable),
    .WDATA (array_write_data),
    .RWL   (array_word_lines),
    .RDATA (array_read_data)
  );

  always #(PERIOD / 2) clock = ~clock;

  // ------------------------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------------------------

  integer    cycles;
  integer    seed;
  integer    state;
  reg [31:0] draw;

  // Fresh write data for every cycle, so that data taken one cycle late is never right by chance
  task new_data;
    begin
      draw = $random(state);
      while (draw[7:0] == write_data) draw = $random(state);
      write_data = draw[7:0];
    end
  endtask

  task drive (input integer number);
    begin
      if (number < 16) begin
        // Fill, each word read back through the bypass
        write_enable  = 1'b1;
        write_address = number;
        read_address  = number;
        new_data;
      end else if (number == 16) begin
        // Address 3 and then address 4
        write_enable  = 1'b1;
        write_address = 4'd3;
        write_data    = 8'hA5;
        read_address  = 4'd4;
      end else if (number == 17) begin
        write_enable  = 1'b1;
        write_address = 4'd4;
        write_data    = 8'h5A;
        read_address  = 4'd3;
      end else if (number < DIRECTED) begin
        // Both read back from the array
        write_enable  = 1'b0;
        read_address  = number == 18 ? 4'd3 : 4'd4;
        new_data;
      end else begin
        // Random
        draw          = $random(state);
        write_enable  = draw[0];
        write_address = draw[4:1];
        read_address  = draw[8:5];
        new_data;
      end
    end
  endtask

  // ------------------------------------------------------------------------------------------
  // Reference and comparison
  // ------------------------------------------------------------------------------------------

  reg [7:0] memory [0:15];
  reg [7:0] expected;
  reg [3:0] checked_address;
  integer   cycle;
  integer   writes;
  integer   reads;
  integer   mismatches;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) cycles = CYCLES;
    if (!$value$plusargs("seed=%d", seed))     seed   = SEED;
    state      = seed;
    writes     = 0;
    reads      = 0;
    mismatches = 0;

    if (cycles < DIRECTED) begin
      $display("bench: cycles %0d, fewer than the %0d of the directed sequence", cycles, DIRECTED);
      $finish(0);
    end

    drive(0);
    for (cycle = 0; cycle < cycles; cycle = cycle + 1) begin
      @(posedge clock);

      // Write first, then read, as the bypass does
      if (write_enable) begin
        memory[write_address] = write_data;
        writes = writes + 1;
      end
      expected        = memory[read_address];
      checked_address = read_address;

      #(DRIVE);
      if (cycle + 1 < cycles) drive(cycle + 1);
      else                    write_enable = 1'b0;

      #(SAMPLE - DRIVE);
      reads = reads + 1;
      if (^read_data === 1'bx || ^expected === 1'bx || read_data !== expected) begin
        mismatches = mismatches + 1;
        if (mismatches <= SHOWN)
          $display("mismatch cycle %0d raddr %0d expected %h got %h", cycle, checked_address, expected,
                   read_data);
      end
    end

    $display("cycles %0d writes %0d reads %0d mismatches %0d seed %0d", cycles, writes, reads, mismatches,
             seed);
    $finish(0);
  end

endmodule
