// ----------------------------------------------------------------------------
// tb_urbal_reset.sv  sequencer netlist outputs known in reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_urbal_reset;

  logic        clk      = 1'b0;
  logic        rst_n;
  logic        men      = 1'b0;
  logic        wen      = 1'b0;
  logic        ren      = 1'b0;
  logic [3:0]  addr     = '0;
  logic [15:0] din      = '0;
  logic        rep_done = 1'b0;
  logic        rwl_rep  = 1'b0;
  logic [15:0] ls_out   = '0;

  logic [15:0] dout;
  logic [3:0]  read_addr_q;
  logic [3:0]  write_addr_q;
  logic [15:0] din_q;
  logic        rep_start, wr_en, rd_en, pch_b, sleep, clamp;

  urbal_seq dut (.*);

  // Every output bit, in one vector
  wire [45:0] outputs = {dout, read_addr_q, write_addr_q, din_q,
                         rep_start, wr_en, rd_en, pch_b, sleep, clamp};

  logic [45:0] unknown = '0;

  int          count   = 0;

  function automatic logic [45:0] unknown_bits(input logic [45:0] value);
    for (int index = 0; index < 46; index++)
      unknown_bits[index] = (value[index] !== 1'b0 && value[index] !== 1'b1);
  endfunction

  task automatic tally(input string name, input logic [15:0] mask, input int width);
    int bits;
    bits = 0;
    for (int index = 0; index < width; index++)
      if (mask[index]) bits++;
    if (bits > 0) $display("unknown in reset: %0d of %0d bits of %s", bits, width, name);
    count += bits;
  endtask

  initial begin
    // RST_N low as VDDP comes up, with the clock stopped low, inputs at rest
    #1 rst_n = 1'b0;
    #100;
    unknown |= unknown_bits(outputs);

    // The same with every input at its other level
    men = 1'b1; wen = 1'b1; ren = 1'b1; addr = '1; din = '1;
    rep_done = 1'b1; rwl_rep = 1'b1; ls_out = '1;
    #100;
    unknown |= unknown_bits(outputs);

    tally("dout",         unknown[45:30], 16);
    tally("read_addr_q",  unknown[29:26], 4);
    tally("write_addr_q", unknown[25:22], 4);
    tally("din_q",        unknown[21:6],  16);
    tally("rep_start",    unknown[5],     1);
    tally("wr_en",        unknown[4],     1);
    tally("rd_en",        unknown[3],     1);
    tally("pch_b",        unknown[2],     1);
    tally("sleep",        unknown[1],     1);
    tally("clamp",        unknown[0],     1);

    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
