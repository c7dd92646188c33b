// ----------------------------------------------------------------------------
// urbal_model.sv  URBAL real-number macro model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module urbal_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        MEN,
    input  logic        WEN,
    input  logic        REN,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT
);

  // --------------------------------------------------------------------------
  // Block figures
  // --------------------------------------------------------------------------
  // Every figure comes from a plusarg, and a missing one stops the run, so
  // no figure can come from this file.

  real vdda_v,          vddp_v;
  real t_seq_ns,        t_replica_ns,          t_wordline_ns;
  real i_read_na,       c_rbl_ff,              v_trip_v;
  real t_sense_ns,      t_shift_ns,            t_latch_ns;
  real t_write_ns,      t_precharge_ns;
  real q_seq_fc,        q_periph_fc,           q_shift_fc,     q_core_fc;
  real i_leak_vddp_na,  i_leak_vdda_na,        period_ns;
  real i_hold_array_na, i_hold_vdda_periph_na, i_hold_vddp_na;

  real t_bitline_ns;
  real t_access_ns;
  real e_read_pj;
  real i_hold_vdda_na;

  real discharge_v_per_ns;
  real restore_tau_ns;
  real rbl_start_v [16];
  real rbl_start_t [16];
  bit  figures_read = 1'b0;

  task automatic need(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "urbal_model: plusarg +%s=<real> is missing", name);
  endtask

  task automatic need_positive(input string name, output real value);
    need(name, value);
    if (!(value > 0.0))
      $fatal(1, "urbal_model: +%s=%g must be above zero", name, value);
  endtask

  initial begin
    need_positive("vdda_v",                vdda_v);
    need_positive("vddp_v",                vddp_v);
    need_positive("t_seq_ns",              t_seq_ns);
    need_positive("t_replica_ns",          t_replica_ns);
    need_positive("t_wordline_ns",         t_wordline_ns);
    need_positive("i_read_na",             i_read_na);
    need_positive("c_rbl_ff",              c_rbl_ff);
    need_positive("v_trip_v",              v_trip_v);
    need_positive("t_sense_ns",            t_sense_ns);
    need_positive("t_shift_ns",            t_shift_ns);
    need_positive("t_latch_ns",            t_latch_ns);
    need_positive("t_write_ns",            t_write_ns);
    need_positive("t_precharge_ns",        t_precharge_ns);
    need("q_seq_fc",                       q_seq_fc);
    need("q_periph_fc",                    q_periph_fc);
    need("q_shift_fc",                     q_shift_fc);
    need("q_core_fc",                      q_core_fc);
    need("i_leak_vddp_na",                 i_leak_vddp_na);
    need("i_leak_vdda_na",                 i_leak_vdda_na);
    need_positive("period_ns",             period_ns);
    need("i_hold_array_na",                i_hold_array_na);
    need("i_hold_vdda_periph_na",          i_hold_vdda_periph_na);
    need("i_hold_vddp_na",                 i_hold_vddp_na);
    if (v_trip_v >= vdda_v)
      $fatal(1, "urbal_model: v_trip_v=%g is not below vdda_v=%g", v_trip_v, vdda_v);

    // ------------------------------------------------------------------------
    // Access, energy and hold equations
    // ------------------------------------------------------------------------

    t_bitline_ns   = 1e3 * c_rbl_ff * (vdda_v - v_trip_v) / i_read_na;

    t_access_ns    = t_seq_ns + t_replica_ns + t_wordline_ns + t_bitline_ns
                   + t_sense_ns + t_shift_ns + t_latch_ns;

    e_read_pj      = 1e-3 * (vddp_v * (q_seq_fc + q_periph_fc + q_shift_fc) + vdda_v * q_core_fc)
                   + 1e-6 * (vddp_v * i_leak_vddp_na + vdda_v * i_leak_vdda_na) * period_ns;

    i_hold_vdda_na = i_hold_array_na + i_hold_vdda_periph_na;

    // Bitline slope and restore
    // nA over fF is 1e6 V/s, that is 1e-3 V/ns. The restore is taken as one
    // exponential that reaches 90 % of VDDA in t_precharge_ns from 0 V.
    discharge_v_per_ns = 1e-3 * i_read_na / c_rbl_ff;
    restore_tau_ns     = t_precharge_ns / $ln(10.0);

    foreach (rbl_start_v[index]) begin
      rbl_start_v[index] = vdda_v;
      rbl_start_t[index] = 0.0;
    end
    figures_read = 1'b1;
  end

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  logic        rep_start;
  logic        rep_done;
  logic        rwl_rep;
  logic        wr_en;
  logic        rd_en;
  logic        pch_b;
  logic        sleep;
  logic        clamp;
  logic [3:0]  read_addr_q;
  logic [3:0]  write_addr_q;
  logic [15:0] din_q;
  logic [15:0] ls_out;
  logic [15:0] dout_seq;

  urbal_seq u_seq (
    .clk          (CLK),
    .rst_n        (RST_N),
    .men          (MEN),
    .wen          (WEN),
    .ren          (REN),
    .addr         (ADDR),
    .din          (DIN),
    .dout         (dout_seq),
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
    .sleep        (sleep),
    .clamp        (clamp)
  );

  // --------------------------------------------------------------------------
  // Headers and clamps
  // --------------------------------------------------------------------------
  // The clamp NMOS pulls every word line, the replica outputs and every
  // shifter output to VSS directly, so a clamp acts with no delay.

  logic vddpg_up;
  logic released;

  assign vddpg_up = ~sleep;
  assign released = ~clamp & vddpg_up;

  // --------------------------------------------------------------------------
  // Replica and word lines
  // --------------------------------------------------------------------------
  // The RTL has no cell delays, so the sequencer's own delay on the read path
  // is lumped into the replica path ahead of rep_done. All delays are
  // transport delays.

  logic        replica_out   = 1'b0;
  logic        rwl_rep_drive = 1'b0;
  logic [15:0] rwl_drive     = '0;
  logic [15:0] wwl_drive     = '0;
  logic [15:0] RWL;
  logic [15:0] WWL;
  logic [15:0] vgnd_low;

  always @(rep_start)
    replica_out <= #(t_seq_ns + t_replica_ns) rep_start;

  assign rep_done = replica_out & released;

  always @(rd_en or read_addr_q)
    rwl_drive <= #(t_wordline_ns) {16{rd_en}} & (16'b1 << read_addr_q);

  always @(wr_en or write_addr_q)
    wwl_drive <= #(t_wordline_ns) {16{wr_en}} & (16'b1 << write_addr_q);

  always @(rd_en)
    rwl_rep_drive <= #(t_wordline_ns) rd_en;

  assign RWL     = rwl_drive & {16{released}};
  assign WWL     = wwl_drive & {16{released}};
  assign rwl_rep = rwl_rep_drive & released;

  // The row's VGND driver is an inverter on VDDA, so VGND is low exactly
  // while its read word line is high.
  assign vgnd_low = RWL;

  // --------------------------------------------------------------------------
  // Array and write
  // --------------------------------------------------------------------------
  // word_q[row] holds Q of the row's 16 cells and powers up unknown. A cell
  // takes the write drivers' data t_write_ns after its word line rose, if
  // the word line stayed high that long.

  logic [15:0][15:0] word_q;

  for (genvar row = 0; row < 16; row++) begin : g_row
    int unsigned pulse    = 0;
    int unsigned flip_due = 0;

    always @(WWL[row]) begin
      pulse++;
      if (WWL[row] === 1'b1) flip_due <= #(t_write_ns) pulse;
    end

    always @(flip_due)
      if (flip_due == pulse && WWL[row] === 1'b1) word_q[row] = din_q;
  end

  // --------------------------------------------------------------------------
  // Read bitlines, sense and shifters
  // --------------------------------------------------------------------------
  // Each RBL is a piecewise segment from its level at the last change of
  // drive: a linear discharge by i_read_na into c_rbl_ff while a cell that
  // stores 0 is selected, an exponential restore while precharge is on, or
  // a held level. The sense output is high while RBL is below v_trip_v.
  // Precharge wins a fight with a selected cell, because its PMOS is far
  // stronger than one read buffer; the logic bench flags any such overlap.

  typedef enum logic [1:0] {HOLD, DISCHARGE, RESTORE} rbl_mode_t;

  // A level rounded onto the trip can give a crossing a hair in the past
  function automatic real not_negative(input real delay);
    not_negative = (delay > 0.0) ? delay : 0.0;
  endfunction

  for (genvar column = 0; column < 16; column++) begin : g_column
    logic [15:0] stored;
    logic        discharge;
    logic        restore;
    rbl_mode_t   mode      = HOLD;
    logic        rbl_low   = 1'b0;
    logic        sense_out = 1'b0;
    logic        shifted   = 1'b0;
    int unsigned segment   = 0;
    logic [32:0] crossing  = '0;

    for (genvar row = 0; row < 16; row++) begin : g_cell
      assign stored[row] = word_q[row][column];
    end

    assign discharge = |(RWL & vgnd_low & ~stored);
    assign restore   = ~pch_b;

    function automatic real level_now();
      real elapsed;
      elapsed = $realtime - rbl_start_t[column];
      case (mode)
        DISCHARGE: level_now = (rbl_start_v[column] - discharge_v_per_ns * elapsed > 0.0)
                             ? rbl_start_v[column] - discharge_v_per_ns * elapsed : 0.0;
        RESTORE:   level_now = vdda_v - (vdda_v - rbl_start_v[column]) * $exp(-elapsed / restore_tau_ns);
        default:   level_now = rbl_start_v[column];
      endcase
    endfunction

    always @(discharge or restore) begin
      wait (figures_read);
      rbl_start_v[column] = level_now();
      rbl_start_t[column] = $realtime;
      segment++;

      if (restore === 1'b1) begin
        mode = RESTORE;
        if (rbl_low !== 1'b0) begin
          // an unknown read leaves an unknown level, so restore it from 0 V
          if (rbl_low !== 1'b1) rbl_start_v[column] = 0.0;
          crossing <= #(not_negative(restore_tau_ns
                                     * $ln((vdda_v - rbl_start_v[column]) / (vdda_v - v_trip_v))))
                      {segment, 1'b0};
        end
      end else if (discharge === 1'b1) begin
        mode = DISCHARGE;
        if (rbl_low !== 1'b1)
          crossing <= #(not_negative((rbl_start_v[column] - v_trip_v) / discharge_v_per_ns))
                      {segment, 1'b1};
      end else begin
        mode = HOLD;
        if (discharge !== 1'b0 || restore !== 1'b0) rbl_low = 1'bx;
      end
    end

    always @(crossing)
      if (crossing[32:1] == segment) rbl_low = crossing[0];

    always @(rbl_low)   sense_out <= #(t_sense_ns) rbl_low;
    always @(sense_out) shifted   <= #(t_shift_ns) sense_out;

    assign ls_out[column] = shifted & released;
  end

  // --------------------------------------------------------------------------
  // DOUT latch and load
  // --------------------------------------------------------------------------

  always @(dout_seq)
    DOUT <= #(t_latch_ns) dout_seq;

endmodule
