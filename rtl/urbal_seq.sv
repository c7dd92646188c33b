// ----------------------------------------------------------------------------
// urbal_seq.sv  URBAL access sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module urbal_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        men,
    input  logic        wen,
    input  logic        ren,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,

    // analog side
    input  logic        rep_done,
    input  logic        rwl_rep,
    input  logic [15:0] ls_out,
    output logic [3:0]  read_addr_q,
    output logic [3:0]  write_addr_q,
    output logic [15:0] din_q,
    output logic        rep_start,
    output logic        wr_en,
    output logic        rd_en,
    output logic        pch_b,
    output logic        sleep,
    output logic        clamp
);

  // Retention state
  // MEN is sampled at every rising edge. A request is taken only when MEN
  // was also high at the previous edge, so the cycle in which MEN rises is
  // ignored and the periphery rail has a whole cycle to wake.
  logic men_q;
  logic awake_fall;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) men_q <= 1'b0;
    else        men_q <= men;

  assign sleep = ~men_q;

  // The word-line clamps let go half a cycle after the headers turn on, so
  // no word line can rise while VDDPG is still ramping.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) awake_fall <= 1'b0;
    else        awake_fall <= men_q;

  assign clamp = ~(men_q & awake_fall);

  // Request decode
  logic accept;
  logic take_access;
  logic take_write;
  logic take_read;

  assign accept      = men & men_q;
  assign take_write  = accept & wen;
  assign take_read   = accept & ren & ~wen;
  assign take_access = take_write | take_read;

  // Clock gates
  logic gclk_access;
  logic gclk_write;
  logic gclk_read;

  urbal_clock_gate u_gate_access (.clk(clk), .enable(take_access), .gclk(gclk_access));
  urbal_clock_gate u_gate_write  (.clk(clk), .enable(take_write),  .gclk(gclk_write));
  urbal_clock_gate u_gate_read   (.clk(clk), .enable(take_read),   .gclk(gclk_read));

  // Address and data registers
  // Edge-triggered, so the decoder inputs and the bitlines move only at a
  // rising edge, half a period after every word line fell. Each decoder has
  // its own address register, clocked only by its own kind of access, so the
  // write decoder stays still on a read and the read decoder on a write.
  always_ff @(posedge gclk_read or negedge rst_n)
    if (!rst_n) read_addr_q <= '0;
    else        read_addr_q <= addr;

  always_ff @(posedge gclk_write or negedge rst_n)
    if (!rst_n) write_addr_q <= '0;
    else        write_addr_q <= addr;

  always_ff @(posedge gclk_write or negedge rst_n)
    if (!rst_n) din_q <= '0;
    else        din_q <= din;

  // Word-line enables
  // The replica decoder path starts with the access clock. Each enable
  // rises once the replica has settled and falls with CLK.
  assign rep_start = gclk_access;
  assign wr_en     = gclk_write & rep_done;
  assign rd_en     = gclk_read & rep_done;

  // Precharge stays off until the replica read word line is low again.
  assign pch_b = gclk_read | rwl_rep;

  // Read data latch
  // The shifter output is high for a discharged bitline, which is a stored 0.
  always_latch
    if (!rst_n)         dout = '0;
    else if (gclk_read) dout = ~ls_out;

endmodule


// ----------------------------------------------------------------------------
// Clock gate, enable latched while the clock is low
// ----------------------------------------------------------------------------

module urbal_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gclk = clk & enable_latched;

endmodule
