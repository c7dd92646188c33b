// ----------------------------------------------------------------------------
// urbal_model_read.sv  model read of 0x0000 after 0xFFFF
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module urbal_model_read;

  real period_ns;

  logic        CLK   = 1'b0;
  logic        RST_N = 1'b1;
  logic        MEN   = 1'b0;
  logic        WEN   = 1'b0;
  logic        REN   = 1'b0;
  logic [3:0]  ADDR  = '0;
  logic [15:0] DIN   = '0;
  logic [15:0] DOUT;

  urbal_model dut (.*);

  int  read_errors = 0;
  real read_edge_ns;
  real last_change_ns = -1.0;

  always @(DOUT) last_change_ns = $realtime;

  // Icarus 13 miscounts $countones inside automatic tasks, so bits are
  // counted by hand. An unknown bit is a wrong bit.
  function automatic int wrong_bits(input logic [15:0] seen, input logic [15:0] expected);
    wrong_bits = 0;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (seen[bit_index] !== expected[bit_index]) wrong_bits++;
  endfunction

  // One clock cycle, inputs set a quarter period ahead of the rising edge.
  // d is written on a write and expected on DOUT on a read.
  task automatic cycle(input logic m, input logic w, input logic r,
                       input logic [3:0] a, input logic [15:0] d);
    MEN = m; WEN = w; REN = r; ADDR = a; DIN = d;
    #(period_ns / 4.0);
    CLK = 1'b1;
    read_edge_ns = $realtime;
    #(period_ns / 2.0 - 0.01);
    if (r && !w) read_errors += wrong_bits(DOUT, d);
    #0.01;
    CLK = 1'b0;
    #(period_ns / 4.0);
  endtask

  initial begin
    if (!$value$plusargs("period_ns=%f", period_ns))
      $fatal(1, "urbal_model_read: plusarg +period_ns=<real> is missing");

    // Reset, then wake: the cycle in which MEN rises takes no request
    #1 RST_N = 1'b0;
    #(period_ns);
    RST_N = 1'b1;
    cycle(1'b1, 1'b0, 1'b0, 4'h0, 16'h0000);

    // Words 0 and 1
    cycle(1'b1, 1'b1, 1'b0, 4'h0, 16'h0000);
    cycle(1'b1, 1'b1, 1'b0, 4'h1, 16'hFFFF);

    // 0xFFFF, then 0x0000
    cycle(1'b1, 1'b0, 1'b1, 4'h1, 16'hFFFF);
    cycle(1'b1, 1'b0, 1'b1, 4'h0, 16'h0000);

    // A read of 0x0000 after 0xFFFF moves every bit, so no move is no figure
    if (last_change_ns < read_edge_ns)
      $display("urbal_model_read: DOUT did not move after the edge of the read of 0x0000");
    else
      $display("model_access_ns = %.6g", last_change_ns - read_edge_ns);
    $display("model_access_equation_ns = %.6g", dut.t_access_ns);
    $display("model_read_energy_pj = %.6g", dut.e_read_pj);
    $display("model_hold_vdda_na = %.6g", dut.i_hold_vdda_na);
    $display("model_hold_vddp_na = %.6g", dut.i_hold_vddp_na);
    $display("model_read_errors = %0d", read_errors);
    if (last_change_ns < read_edge_ns) $fatal(1, "urbal_model_read: no access time");
    $finish;
  end

endmodule
