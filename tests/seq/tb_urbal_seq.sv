// ----------------------------------------------------------------------------
// tb_urbal_seq.sv  sequencer RTL sequence checks
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_urbal_seq;

  localparam real HALF = 500.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        men = 1'b0;
  logic        wen = 1'b0;
  logic        ren = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] din = '0;
  logic [15:0] dout;
  logic        rep_done;
  logic        rwl_rep;
  logic [15:0] ls_out;
  logic [3:0]  read_addr_q;
  logic [3:0]  write_addr_q;
  logic [15:0] din_q;
  logic        rep_start, wr_en, rd_en, pch_b, sleep, clamp;

  urbal_seq dut (.*);

  // Analog side stand-in
  // Replica and word lines with fixed delays, and a word array that the
  // shifter outputs read inverted, as the sense path does.
  logic [15:0] words [16];
  logic        wl_addr_moved;
  logic        wl_high;

  assign #20 rep_done = rep_start;
  assign #30 rwl_rep  = rd_en;
  assign #200 ls_out  = (rd_en ? ~words[read_addr_q] : 16'h0000);

  always @(posedge wr_en) words[write_addr_q] <= din_q;

  assign wl_high = wr_en | rd_en;
  always @(read_addr_q or write_addr_q or din_q)
    if (wl_high) wl_addr_moved = 1'b1;

  // Check bookkeeping
  int passed = 0;
  int failed = 0;

  task automatic check(input logic condition, input string what);
    if (condition === 1'b1) passed++;
    else begin
      failed++;
      $display("FAIL at %t: %s", $time, what);
    end
  endtask

  always #(HALF) clk = ~clk;

  // Drive inputs just after a rising edge, as the system's flip-flops do
  task automatic cycle(input logic w, input logic r, input logic [3:0] a, input logic [15:0] d);
    @(posedge clk);
    #5;
    wen = w; ren = r; addr = a; din = d;
  endtask

  task automatic idle;
    cycle(1'b0, 1'b0, 4'h0, 16'h0000);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    foreach (words[i]) words[i] = 16'hDEAD;
    wl_addr_moved = 1'b0;
    #1 rst_n = 1'b0;

    // Reset and power-up state
    #100;
    check(sleep === 1'b1 && clamp === 1'b1, "sleep and clamp asserted in reset");
    check(dout === 16'h0000, "DOUT known in reset");
    check(wr_en === 1'b0 && rd_en === 1'b0 && pch_b === 1'b0, "enables low, precharge on in reset");
    rst_n = 1'b1;

    // Request while MEN is low is ignored
    cycle(1'b1, 1'b0, 4'h3, 16'h1234);
    @(negedge clk);
    check(wr_en === 1'b0 && sleep === 1'b1, "write ignored while MEN is low");

    // Wake: the cycle in which MEN rises is ignored
    @(posedge clk); #5; men = 1'b1; wen = 1'b1; addr = 4'h3; din = 16'h1234;
    @(posedge clk); #1;
    check(sleep === 1'b0, "sleep released at the edge that samples MEN high");
    check(clamp === 1'b1, "clamps still on right after wake");
    #(HALF - 10);
    check(wr_en === 1'b0, "request in the MEN rising cycle ignored");
    @(negedge clk); #1;
    check(clamp === 1'b0, "clamps released at the falling edge after wake");

    // Write word 3
    @(posedge clk); #5; wen = 1'b1; addr = 4'h3; din = 16'hA5A5;
    @(posedge clk); #1;
    check(write_addr_q === 4'h3 && din_q === 16'hA5A5, "address and data taken at the rising edge");
    check(read_addr_q === 4'h0, "read address kept on a write");
    check(wr_en === 1'b0, "write enable waits for the replica");
    #40;
    check(wr_en === 1'b1 && rd_en === 1'b0, "write enable after the replica");
    check(pch_b === 1'b0, "precharge stays on during a write");
    @(negedge clk); #1;
    check(wr_en === 1'b0, "write enable falls with CLK");
    check(words[3] === 16'hA5A5, "word written");

    // Back-to-back write of word 5
    #(HALF - 10); wen = 1'b1; addr = 4'h5; din = 16'h5A5A;
    @(posedge clk); #5; wen = 1'b0; ren = 1'b1; addr = 4'h3;
    @(negedge clk); #1;
    check(words[5] === 16'h5A5A && words[3] === 16'hA5A5, "back-to-back writes keep both words");

    // Read word 3
    @(posedge clk); #1;
    check(pch_b === 1'b1, "precharge off at the read edge");
    check(read_addr_q === 4'h3 && write_addr_q === 4'h5, "read address taken, write address kept on a read");
    #(HALF - 50);
    check(rd_en === 1'b1, "read enable high in the high phase");
    check(dout === 16'hA5A5, "DOUT valid within the high phase");
    @(negedge clk); #1;
    check(rd_en === 1'b0, "read enable falls with CLK");
    check(pch_b === 1'b1, "precharge waits for the replica read word line");
    #40;
    check(pch_b === 1'b0, "precharge back once the replica word line is low");

    // Read and write in one cycle: write only, DOUT kept
    #(HALF - 50); wen = 1'b1; ren = 1'b1; addr = 4'h5; din = 16'hFFFF;
    @(posedge clk); #5; wen = 1'b0; ren = 1'b0;
    #300;
    check(rd_en === 1'b0 && dout === 16'hA5A5, "read dropped when a write is requested too");
    @(negedge clk); #1;
    check(words[5] === 16'hFFFF, "write performed when read and write collide");

    // DOUT held through idle cycles
    idle(); idle();
    check(dout === 16'hA5A5, "DOUT held until the next read");

    // Enter retention: one rising edge with MEN low, then the clock stops low
    @(posedge clk); #5; men = 1'b0; wen = 1'b1; addr = 4'h7; din = 16'h0F0F;
    @(posedge clk); #1;
    check(sleep === 1'b1 && clamp === 1'b1, "sleep and clamps at the edge that samples MEN low");
    #100;
    check(wr_en === 1'b0 && words[7] === 16'hDEAD, "write ignored when MEN is sampled low");

    check(wl_addr_moved === 1'b0, "decoder inputs and data never moved while a word line was high");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
