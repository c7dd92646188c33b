// ----------------------------------------------------------------------------
// tb_urbal_logic.sv  sequencer logic bench around the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_urbal_logic;

  localparam int SEED            = 1;
  localparam int RANDOM_CYCLES   = 400;
  localparam int MAX_STEPS       = 700;
  // 8 checks in each of the 498 steps, 4 in retention, 3 in each of the 5
  // resets and 1 at the end
  localparam int EXPECTED_CHECKS = 4004;
  localparam int MAX_MESSAGES    = 40;

  // Step kinds beyond a plain cycle
  localparam logic [1:0] PLAIN       = 2'd0;
  localparam logic [1:0] STOP        = 2'd1;
  localparam logic [1:0] RESET_EARLY = 2'd2;
  localparam logic [1:0] RESET_LATE  = 2'd3;

  typedef struct packed {
    logic        men;
    logic        wen;
    logic        ren;
    logic [3:0]  addr;
    logic [15:0] din;
    logic [1:0]  kind;
  } step_t;

  // --------------------------------------------------------------------------
  // Timing
  // --------------------------------------------------------------------------

  real period_ns;
  real half_ns;
  real hold_ns;
  real stop_ns;
  real high_sample_ns;
  real low_sample_ns;
  real early_reset_ns;
  real late_reset_ns;
  real reset_release_ns;

  // --------------------------------------------------------------------------
  // Macro
  // --------------------------------------------------------------------------

  logic        CLK   = 1'b0;
  logic        RST_N = 1'b1;
  logic        MEN   = 1'b0;
  logic        WEN   = 1'b0;
  logic        REN   = 1'b0;
  logic [3:0]  ADDR  = '0;
  logic [15:0] DIN   = '0;
  logic [15:0] DOUT;

  urbal_model dut (.*);

  wire [15:0] rwl        = dut.RWL;
  wire [15:0] wwl        = dut.WWL;
  wire        rwl_rep    = dut.rwl_rep;
  wire        rd_en      = dut.rd_en;
  wire        wr_en      = dut.wr_en;
  wire        pch_b      = dut.pch_b;
  wire        sleep      = dut.sleep;
  wire        clamp      = dut.clamp;
  wire [15:0] ls_out     = dut.ls_out;
  wire [3:0]  read_addr  = dut.read_addr_q;
  wire [3:0]  write_addr = dut.write_addr_q;
  wire [15:0] din_q      = dut.din_q;

  // --------------------------------------------------------------------------
  // Check bookkeeping
  // --------------------------------------------------------------------------

  int checks     = 0;
  int failed     = 0;
  int violations = 0;
  int messages   = 0;

  // violations already judged by a cycle's check
  int violations_counted = 0;

  function automatic void note(input string what);
    if (messages < MAX_MESSAGES) $display("FAIL at %t: %s", $realtime, what);
    else if (messages == MAX_MESSAGES) $display("further failures not printed");
    messages++;
  endfunction

  function automatic void check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failed++;
      note(what);
    end
  endfunction

  function automatic void violation(input string what);
    violations++;
    note(what);
  endfunction

  // --------------------------------------------------------------------------
  // Order monitors
  // --------------------------------------------------------------------------
  // The RTL has no delays, so two nets that move at one time step can cross
  // in zero time. Each monitor therefore looks again 1 ps after the overlap
  // starts and counts only an overlap that lasts.

  logic [31:0] word_lines;
  logic        enable_low_phase;
  logic        two_word_lines;
  logic        precharge_on_word_line;
  logic        sleep_unclamped;

  assign word_lines             = {rwl, wwl};
  assign enable_low_phase       = (rd_en | wr_en) & ~CLK;
  assign two_word_lines         = ((word_lines & (word_lines - 32'd1)) != '0);
  assign precharge_on_word_line = ~pch_b & ((|rwl) | rwl_rep);
  assign sleep_unclamped        = sleep & ~clamp;

  always @(posedge enable_low_phase) begin
    #0.001;
    if (enable_low_phase !== 1'b0) violation("rd_en or wr_en high in the low phase");
  end

  always @(posedge two_word_lines) begin
    #0.001;
    if (two_word_lines !== 1'b0) violation($sformatf("two word lines at once (RWL %h, WWL %h)", rwl, wwl));
  end

  always @(posedge precharge_on_word_line) begin
    #0.001;
    if (precharge_on_word_line !== 1'b0) violation("precharge on while a read word line or rwl_rep is high");
  end

  always @(posedge sleep_unclamped) begin
    #0.001;
    if (sleep_unclamped !== 1'b0) violation("clamp low while sleep is high");
  end

  // Word lines rise in the high phase, and fall within the word-line delay
  // of the falling edge
  logic [31:0] word_lines_before = '0;

  always @(word_lines) begin
    if (!CLK && (word_lines & ~word_lines_before) != '0)
      violation($sformatf("word line rose in the low phase (RWL %h, WWL %h)", rwl, wwl));
    word_lines_before <= word_lines;
  end

  always @(negedge CLK) begin
    #(dut.t_wordline_ns + 0.01);
    if (!CLK && word_lines !== '0)
      violation($sformatf("word line still high after the low phase began (RWL %h, WWL %h)", rwl, wwl));
  end

  // Decoder inputs and write data move only while every word line is low
  always @(read_addr or write_addr or din_q)
    if (RST_N === 1'b1 && (word_lines !== '0 || rd_en !== 1'b0 || wr_en !== 1'b0))
      violation("decoder input or write data moved while a word line or its enable was high");

  // --------------------------------------------------------------------------
  // Word-line record of each cycle
  // --------------------------------------------------------------------------

  int         rwl_rises;
  int         wwl_rises;
  logic [3:0] rwl_row;
  logic [3:0] wwl_row;

  for (genvar row = 0; row < 16; row++) begin : g_row
    always @(posedge rwl[row]) begin rwl_rises++; rwl_row = row; end
    always @(posedge wwl[row]) begin wwl_rises++; wwl_row = row; end
  end

  // --------------------------------------------------------------------------
  // Plan: directed steps, then seeded random ones
  // --------------------------------------------------------------------------

  step_t plan [MAX_STEPS];
  int    steps = 0;

  function automatic void add(input logic m, input logic w, input logic r,
                              input logic [3:0] a, input logic [15:0] d,
                              input logic [1:0] kind = PLAIN);
    step_t s;
    if (steps >= MAX_STEPS) $fatal(1, "plan longer than MAX_STEPS");
    s.men  = m;
    s.wen  = w;
    s.ren  = r;
    s.addr = a;
    s.din  = d;
    s.kind = kind;
    plan[steps] = s;
    steps++;
  endfunction

  function automatic void write_word(input logic [3:0] a, input logic [15:0] d);
    add(1'b1, 1'b1, 1'b0, a, d);
  endfunction

  function automatic void read_word(input logic [3:0] a);
    add(1'b1, 1'b0, 1'b1, a, 16'h0000);
  endfunction

  function automatic void idle();
    add(1'b1, 1'b0, 1'b0, 4'h0, 16'h0000);
  endfunction

  function automatic void request_at_wake();
    add(1'b1, 1'b1, 1'b1, 4'h2, 16'h0BAD);
  endfunction

  // $random leaves an automatic seed variable unchanged in Icarus 13, so the
  // seed lives in the module
  int seed = SEED;

  function automatic void build_plan();

    // Requests while MEN is low, then in the cycle in which MEN rises
    add(1'b0, 1'b1, 1'b0, 4'h3, 16'h1234);
    add(1'b0, 1'b0, 1'b1, 4'h3, 16'h0000);
    add(1'b0, 1'b1, 1'b1, 4'h4, 16'h4321);
    add(1'b1, 1'b1, 1'b0, 4'h3, 16'hDEAD);

    // Every word back to back, then read back to back
    for (int a = 0; a < 16; a++) write_word(a, 16'h1111 * a ^ 16'hA50F);
    for (int a = 0; a < 16; a++) read_word(a);

    // Read after write of the same word, both data polarities
    write_word(4'h5, 16'hFFFF);
    read_word(4'h5);
    write_word(4'h5, 16'h0000);
    read_word(4'h5);
    write_word(4'h5, 16'hA5A5);
    read_word(4'h5);
    read_word(4'h5);

    // WEN with REN: write only, DOUT kept
    add(1'b1, 1'b1, 1'b1, 4'h7, 16'h0F0F);
    idle();
    read_word(4'h7);
    add(1'b1, 1'b1, 1'b1, 4'h7, 16'hF0F0);
    read_word(4'h7);

    // Retention: one edge with MEN low, clock stopped, wake, read back
    add(1'b0, 1'b1, 1'b0, 4'h9, 16'hFFFF, STOP);
    request_at_wake();
    for (int a = 0; a < 16; a++) read_word(a);

    // Reset in the middle of a read and of a write, early and late
    add(1'b1, 1'b0, 1'b1, 4'h4, 16'h0000, RESET_LATE);
    idle();
    add(1'b1, 1'b1, 1'b1, 4'h2, 16'h0BAD);
    read_word(4'h2);
    read_word(4'h4);
    add(1'b1, 1'b0, 1'b1, 4'h1, 16'h0000, RESET_EARLY);
    request_at_wake();
    read_word(4'h1);
    add(1'b1, 1'b1, 1'b0, 4'h6, 16'h1357, RESET_EARLY);
    request_at_wake();
    read_word(4'h6);
    add(1'b1, 1'b1, 1'b0, 4'h8, 16'h2468, RESET_LATE);
    request_at_wake();
    read_word(4'h8);

    // Seeded random cycles, MEN low one cycle in sixteen
    for (int k = 0; k < RANDOM_CYCLES; k++)
      add(($unsigned($random(seed)) % 16) != 0, $random(seed), $random(seed), $random(seed), $random(seed));

    // Final sweep
    idle();
    idle();
    for (int a = 0; a < 16; a++) read_word(a);
  endfunction

  // --------------------------------------------------------------------------
  // Driver: clock, inputs a hold time after each rising edge, resets
  // --------------------------------------------------------------------------

  int  edge_index = -1;

  function automatic void apply(input int k);
    step_t s;
    s = '0;
    if (k < steps) s = plan[k];
    MEN  = s.men;
    WEN  = s.wen;
    REN  = s.ren;
    ADDR = s.addr;
    DIN  = s.din;
  endfunction

  always @(posedge CLK) begin : reset_pulse
    step_t s;
    s = plan[edge_index];
    if (s.kind == RESET_EARLY || s.kind == RESET_LATE) begin
      #((s.kind == RESET_EARLY) ? early_reset_ns : late_reset_ns);
      RST_N = 1'b0;
      #(reset_release_ns - ((s.kind == RESET_EARLY) ? early_reset_ns : late_reset_ns));
      RST_N = 1'b1;
    end
  end

  // --------------------------------------------------------------------------
  // Scoreboard
  // --------------------------------------------------------------------------

  logic [15:0] memory [16];
  logic [15:0] dout_expected       = '0;
  logic        men_q_expected      = 1'b0;
  logic        awake_fall_expected = 1'b0;
  logic [3:0]  read_addr_expected  = '0;
  logic [3:0]  write_addr_expected = '0;
  logic [15:0] din_expected        = '0;

  int          reads               = 0;
  int          writes              = 0;
  int          ignored             = 0;
  int          collisions          = 0;

  always @(posedge CLK) begin : scoreboard
    step_t       s;
    logic        accept;
    logic        is_write;
    logic        is_read;
    logic        clamp_high_expected;
    logic [3:0]  address;
    string       where;

    s        = plan[edge_index];
    address  = ADDR;
    where    = $sformatf("step %0d", edge_index);
    accept   = men_q_expected & MEN;
    is_write = accept & WEN;
    is_read  = accept & REN & ~WEN;

    rwl_rises = 0;
    wwl_rises = 0;

    if (s.kind == RESET_EARLY || s.kind == RESET_LATE) begin
      if (is_write && s.kind == RESET_LATE) memory[address] = DIN;
      dout_expected       = 16'h0000;
      men_q_expected      = 1'b0;
      awake_fall_expected = 1'b0;
      read_addr_expected  = '0;
      write_addr_expected = '0;
      din_expected        = '0;
    end else begin
      if (is_write) begin
        memory[address]     = DIN;
        write_addr_expected = address;
        din_expected        = DIN;
        writes++;
      end
      if (is_read) begin
        dout_expected      = memory[address];
        read_addr_expected = address;
        reads++;
      end
      if (!accept && (WEN || REN)) ignored++;
      if (accept && WEN && REN) collisions++;
      men_q_expected = MEN;
    end
    clamp_high_expected = ~(men_q_expected & awake_fall_expected);

    // High phase, after the access time
    #(high_sample_ns);
    check(DOUT === dout_expected,
          $sformatf("%s: DOUT %h in the high phase, expected %h", where, DOUT, dout_expected));
    check(sleep === ~men_q_expected && clamp === clamp_high_expected,
          $sformatf("%s: sleep %b clamp %b in the high phase, expected %b %b",
                    where, sleep, clamp, ~men_q_expected, clamp_high_expected));

    // Low phase, just ahead of the next edge
    #(low_sample_ns - high_sample_ns);
    if (s.kind != RESET_EARLY && s.kind != RESET_LATE) awake_fall_expected = men_q_expected;
    check(DOUT === dout_expected,
          $sformatf("%s: DOUT %h in the low phase, expected %h", where, DOUT, dout_expected));
    check(sleep === ~men_q_expected && clamp === ~(men_q_expected & awake_fall_expected),
          $sformatf("%s: sleep %b clamp %b in the low phase", where, sleep, clamp));
    check(pch_b === 1'b0 && ls_out === 16'h0000,
          $sformatf("%s: precharge %b and shifter outputs %h at the end of the low phase", where, ~pch_b, ls_out));
    if (is_write && s.kind != RESET_EARLY)
      check(wwl_rises == 1 && wwl_row == address && rwl_rises == 0,
            $sformatf("%s: write of word %0d gave %0d WWL rises (row %0d) and %0d RWL rises",
                      where, address, wwl_rises, wwl_row, rwl_rises));
    else if (is_read && s.kind != RESET_EARLY)
      check(rwl_rises == 1 && rwl_row == address && wwl_rises == 0,
            $sformatf("%s: read of word %0d gave %0d RWL rises (row %0d) and %0d WWL rises",
                      where, address, rwl_rises, rwl_row, wwl_rises));
    else
      check(rwl_rises == 0 && wwl_rises == 0,
            $sformatf("%s: no access expected, %0d RWL and %0d WWL rises", where, rwl_rises, wwl_rises));
    // Each decoder's register moves only on its own kind of access
    check(read_addr === read_addr_expected && write_addr === write_addr_expected && din_q === din_expected,
          $sformatf("%s: read address %h, write address %h, data %h, expected %h %h %h", where,
                    read_addr, write_addr, din_q, read_addr_expected, write_addr_expected, din_expected));
    check(violations == violations_counted,
          $sformatf("%s: %0d order violations since the last cycle", where, violations - violations_counted));
    violations_counted = violations;
  end

  // Retention: the macro at rest while the clock is stopped
  task automatic check_retention();
    check(sleep === 1'b1 && clamp === 1'b1, "retention: sleep and clamp high");
    check(word_lines === '0 && rwl_rep === 1'b0 && ls_out === 16'h0000,
          "retention: word lines, rwl_rep and shifter outputs low");
    check(pch_b === 1'b0, "retention: precharge on");
    check(DOUT === dout_expected, $sformatf("retention: DOUT %h held, expected %h", DOUT, dout_expected));
  endtask

  // Reset: checked while RST_N is still low
  always @(negedge RST_N) begin
    #1.0;
    check(sleep === 1'b1 && clamp === 1'b1, "reset: sleep and clamp high");
    check(word_lines === '0 && rwl_rep === 1'b0, "reset: word lines and rwl_rep low");
    check(DOUT === 16'h0000, $sformatf("reset: DOUT %h, expected 0000", DOUT));
  end

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  task automatic report(input string why);
    int missing;
    int failures;
    missing  = (checks < EXPECTED_CHECKS) ? EXPECTED_CHECKS - checks : 0;
    failures = failed + missing;
    if (checks > EXPECTED_CHECKS) begin
      $display("FAIL: %0d checks ran, more than the fixed %0d", checks, EXPECTED_CHECKS);
      failures++;
    end
    if (missing > 0) $display("FAIL: %0d of %0d checks not reached (%s)", missing, EXPECTED_CHECKS, why);
    $display("%0d steps: %0d reads, %0d writes (%0d with REN), %0d requests ignored",
             steps, reads, writes, collisions, ignored);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  real   limit_ns;
  step_t current;

  initial begin
    if (!$value$plusargs("period_ns=%f", period_ns))
      $fatal(1, "tb_urbal_logic: plusarg +period_ns=<real> is missing");
    if (!$value$plusargs("stop_ns=%f", stop_ns))
      $fatal(1, "tb_urbal_logic: plusarg +stop_ns=<real> is missing");
    half_ns          = period_ns / 2.0;
    hold_ns          = 0.05 * period_ns;
    low_sample_ns    = 0.95 * period_ns;
    reset_release_ns = 0.75 * period_ns;
    early_reset_ns   = 0.1;

    // The model reads its figures at time 0
    #0.001;
    high_sample_ns = dut.t_access_ns + 1.0;
    late_reset_ns  = dut.t_seq_ns + dut.t_replica_ns + dut.t_wordline_ns + dut.t_write_ns + 1.0;
    if (high_sample_ns >= half_ns || late_reset_ns >= high_sample_ns || hold_ns <= early_reset_ns)
      $fatal(1, "tb_urbal_logic: the model's access time %g ns does not fit the %g ns high phase",
             dut.t_access_ns, half_ns);

    build_plan();
    limit_ns = (steps + 10) * period_ns + 2.0 * stop_ns;
    fork
      begin
        #(limit_ns);
        report("time limit reached");
      end
    join_none

    // Power-up reset with the clock low
    #1.0 RST_N = 1'b0;
    #(period_ns) RST_N = 1'b1;
    apply(0);
    #(half_ns);

    for (int k = 0; k < steps; k++) begin
      edge_index = k;
      CLK = 1'b1;
      #(hold_ns);
      apply(k + 1);
      #(half_ns - hold_ns);
      CLK = 1'b0;
      #(half_ns);
      current = plan[k];
      if (current.kind == STOP) begin
        #(stop_ns / 2.0);
        check_retention();
        #(stop_ns / 2.0);
      end
    end

    check(violations == violations_counted,
          $sformatf("%0d order violations after the last cycle", violations - violations_counted));
    report("end of plan");
  end

endmodule
