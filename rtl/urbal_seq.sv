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

  // The always-on part runs from VDDP and the gated part from VDDPG, which
  // the header cuts in sleep. This level holds wiring only, so that each
  // part keeps a supply of its own in the SPICE netlist.
  urbal_seq_aon u_aon (
    .clk   (clk),
    .rst_n (rst_n),
    .men   (men),
    .sleep (sleep),
    .clamp (clamp)
  );

  urbal_seq_gated u_gated (
    .clk          (clk),
    .men          (men),
    .wen          (wen),
    .ren          (ren),
    .addr         (addr),
    .din          (din),
    .dout         (dout),
    .rep_done     (rep_done),
    .rwl_rep      (rwl_rep),
    .ls_out       (ls_out),
    .read_addr_q  (read_addr_q),
    .write_addr_q (write_addr_q),
    .din_q        (din_q),
    .rep_start    (rep_start),
    .wr_en        (wr_en),
    .rd_en        (rd_en),
    .pch_b        (pch_b),
    .clamp        (clamp)
  );

endmodule


// ----------------------------------------------------------------------------
// Always-on part: MEN state, sleep and clamp
// ----------------------------------------------------------------------------
// Every input comes from a pin, so no signal crosses from VDDPG into this
// part and none needs a clamp.

module urbal_seq_aon (
    input  logic clk,
    input  logic rst_n,
    input  logic men,
    output logic sleep,
    output logic clamp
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

  // The clamps let go half a cycle after the headers turn on, so no word
  // line can rise while VDDPG is still ramping.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) awake_fall <= 1'b0;
    else        awake_fall <= men_q;

  // RST_N also reaches sleep and clamp through one gate. While VDDP ramps
  // through the logic's threshold the registers' outputs are not yet at their
  // reset level, and only the low RST_N on a gate input holds the header off.
  assign sleep = ~(men_q & rst_n);
  assign clamp = ~(men_q & awake_fall & rst_n);

endmodule


// ----------------------------------------------------------------------------
// Gated part: requests, address and data, read path
// ----------------------------------------------------------------------------
// Nothing here keeps state through sleep. clamp is high whenever sleep is,
// from reset until half a cycle after the wake edge, and resets every
// register and latch, so VDDPG comes up into a known state although the
// wake edge finds the clock high. DOUT therefore reads 0 from the edge that
// samples MEN low until the first read after the wake.

module urbal_seq_gated (
    input  logic        clk,
    input  logic        men,
    input  logic        wen,
    input  logic        ren,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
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
    input  logic        clamp
);

  logic awake;

  assign awake = ~clamp;

  // Request decode
  // At a rising edge clamp is low exactly when MEN was high at the edge
  // before, so this is the MEN qualification of the always-on part.
  logic accept;
  logic take_access;
  logic take_write;
  logic take_read;

  assign accept      = men & awake;
  assign take_write  = accept & wen;
  assign take_read   = accept & ren & ~wen;
  assign take_access = take_write | take_read;

  // Clock gates
  logic gclk_access;
  logic gclk_write;
  logic gclk_read;

  urbal_clock_gate u_gate_access (.clk(clk), .awake(awake), .enable(take_access), .gclk(gclk_access));
  urbal_clock_gate u_gate_write  (.clk(clk), .awake(awake), .enable(take_write),  .gclk(gclk_write));
  urbal_clock_gate u_gate_read   (.clk(clk), .awake(awake), .enable(take_read),   .gclk(gclk_read));

  // Address and data registers
  // Edge-triggered, so the decoder inputs and the bitlines move only at a
  // rising edge, half a period after every word line fell. Each decoder has
  // its own address register, clocked only by its own kind of access, so the
  // write decoder stays still on a read and the read decoder on a write.
  always_ff @(posedge gclk_read or negedge awake)
    if (!awake) read_addr_q <= '0;
    else        read_addr_q <= addr;

  always_ff @(posedge gclk_write or negedge awake)
    if (!awake) write_addr_q <= '0;
    else        write_addr_q <= addr;

  always_ff @(posedge gclk_write or negedge awake)
    if (!awake) din_q <= '0;
    else        din_q <= din;

  // Word-line enables
  // The replica decoder path starts with the access clock. Each enable
  // rises once the replica has settled and falls with CLK.
  assign rep_start = gclk_access;
  assign wr_en     = gclk_write & rep_done;
  assign rd_en     = gclk_read & rep_done;

  // Precharge stays off until the replica read word line is low again.
  assign pch_b = gclk_read | rwl_rep;

  // Read data latches
  // Open in a read's high phase. The shifter output is high for a
  // discharged bitline, which is a stored 0.
  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : g_dout
    urbal_reset_latch u_latch (
      .D       (~ls_out[bit_index]),
      .GATE    (gclk_read),
      .RESET_B (awake),
      .Q       (dout[bit_index])
    );
  end

endmodule


// ----------------------------------------------------------------------------
// Clock gate, enable latched while the clock is low
// ----------------------------------------------------------------------------

module urbal_clock_gate (
    input  logic clk,
    input  logic awake,
    input  logic enable,
    output logic gclk
);

  logic enable_latched;

  urbal_reset_latch_low u_latch (
    .D       (enable),
    .GATE_N  (clk),
    .RESET_B (awake),
    .Q       (enable_latched)
  );

  assign gclk = clk & enable_latched;

endmodule


// ----------------------------------------------------------------------------
// Latches with asynchronous reset
// ----------------------------------------------------------------------------
// Synthesis puts the kit's sg13g2_dlhrq_1 and sg13g2_dllrq_1 in their place,
// so the pin names are the kit's. read_slang would fold a behavioural reset
// into the latch's gate and data, and that form races the closing gate
// against the returning data when the reset lets go.

module urbal_reset_latch (
    input  logic D,
    input  logic GATE,
    input  logic RESET_B,
    output logic Q
);

  always_latch
    if (!RESET_B)  Q = 1'b0;
    else if (GATE) Q = D;

endmodule


module urbal_reset_latch_low (
    input  logic D,
    input  logic GATE_N,
    input  logic RESET_B,
    output logic Q
);

  always_latch
    if (!RESET_B)     Q = 1'b0;
    else if (!GATE_N) Q = D;

endmodule
