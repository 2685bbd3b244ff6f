// Icarus bench of lane_ctrl: the reset, runt and capture cases.
`timescale 1ns / 1ps
module tb_reset;
  localparam real TCK     = 3.2;     // CLKW period (ns): 312.5 MHz
  localparam real H0      = 65.0, H1 = 25.0, OFFSET = 5.0, OFS_LSB = 1.76, ERR_LSB = 1.7;
  localparam real NOISE   = 1.0;
  localparam int  LAT_OPT = 30, FLAT_HALF = 3;
  localparam real LAT_SLOPE = 6.0, PEN_MAX = 45.0;
  localparam int  PIPE    = 3;
  localparam int  WAKE_WORDS = 256;

  logic        clkw, rst_n, idle_req, reg_we;
  logic [31:0] din;
  logic [3:0]  ein;
  logic [5:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic [2:0]  ctle_code;
  logic [5:0]  tap_code, lat_code, err_code;
  logic [6:0]  ofs_code;
  logic        half_speed, word_clk, mission;
  logic [63:0] data_out;
  logic [3:0]  state;
  logic [8:0]  flags;

  lane_ctrl dut (
    .clkw, .rst_n, .idle_req, .din, .ein, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .ctle_code,
    .tap_code, .lat_code, .err_code, .ofs_code, .half_speed, .word_clk, .data_out, .state, .mission,
    .flags
  );

  // ---- unknown outputs ------------------------------------------------------------------------
  int  n_unknown = 0;
  string first_unknown = "";
  wire [143:0] outs = {reg_rdata, ctle_code, tap_code, lat_code, err_code, ofs_code, half_speed,
                       word_clk, data_out, state, mission, flags, 8'h00};
  task automatic check_known(input string where);
    if ($isunknown(outs)) begin
      n_unknown++;
      if (first_unknown.len() == 0)
        first_unknown = $sformatf("%s at %.3f ns: rdata %h ctle %b tap %b lat %b err %b ofs %b half %b word_clk %b state %b mission %b flags %b data_out %h",
                                  where, $realtime, reg_rdata, ctle_code, tap_code, lat_code,
                                  err_code, ofs_code, half_speed, word_clk, state, mission, flags,
                                  data_out);
    end
  endtask
  task automatic check_all_addresses(input string where);
    for (int a = 0; a < 64; a++) begin
      reg_addr = 6'(a);
      #0.01;
      check_known($sformatf("%s, address %0d", where, a));
    end
    reg_addr = 6'd0;
  endtask

  // ---- clock: full cycles, or stopped -------------------------------------------------------------
  bit clk_run = 1'b0;
  initial clkw = 1'b0;
  always begin
    wait (clk_run);
    #(TCK / 2) clkw = 1'b1;
    #(TCK / 2) clkw = 1'b0;
  end
  bit check_edges = 1'b0;
  always @(negedge clkw) if (check_edges) check_known("CLKW fall");
  always @(posedge clkw) if (check_edges) #0.2 check_known("CLKW rise + 0.2 ns");

  // ---- analog model and partner -------------------------------------------------------------------
  bit   model_on = 1'b0;
  bit   partner_follows = 1'b0;   // quiet until 64 words into the first WAIT_SIGNAL, then PRBS7
  bit   partner_up = 1'b0;
  int   ws_words = 0;
  int   seed = 12345;
  logic [6:0] prbs = 7'h55;
  int   txprev = 0, txh1 = 0, txh2 = 0, dprev = -1;
  logic [5:0] p_tap [PIPE], p_lat [PIPE], p_err [PIPE];
  logic [6:0] p_ofs [PIPE];

  function automatic int prbs_next();
    logic b;
    b    = prbs[6] ^ prbs[5];
    prbs = {prbs[5:0], b};
    return b ? 1 : -1;
  endfunction

  task automatic analog_word();
    real s, pen, noise;
    int  txb, dec, tap, lat, err, ofs, dl;
    logic [31:0] d;
    logic [3:0]  e;
    tap = p_tap[PIPE-1];
    lat = p_lat[PIPE-1];
    err = p_err[PIPE-1];
    ofs = p_ofs[PIPE-1];
    dl  = (lat > LAT_OPT) ? lat - LAT_OPT : LAT_OPT - lat;
    pen = (dl > FLAT_HALF) ? LAT_SLOPE * (dl - FLAT_HALF) : 0.0;
    if (pen > PEN_MAX) pen = PEN_MAX;
    d = '0;
    e = '0;
    for (int i = 0; i < 32; i++) begin
      txb   = partner_up ? prbs_next() : 0;
      noise = NOISE * $dist_normal(seed, 0, 1000) / 1000.0;
      s = txb * H0 + txprev * H1 - tap * dprev + OFFSET - (ofs - 63.5) * OFS_LSB + noise;
      s = s + pen * ((lat > LAT_OPT) ? txh1 : txh2);
      dec = (s > 0.0) ? 1 : 0;
      d[i] = dec[0];
      if (i % 8 == 0 && s > err * ERR_LSB) e[i / 8] = 1'b1;
      dprev = dec ? 1 : -1;
      txh2 = txh1;
      txh1 = txprev;
      txprev = txb;
    end
    din = d;
    ein = e;
  endtask

  // the next word is presented 0.5 ns after each rise (the deserialiser launches it mid-word)
  always @(posedge clkw) begin
    if (model_on) begin
      #0.5;
      for (int k = PIPE - 1; k > 0; k--) begin
        p_tap[k] = p_tap[k-1];
        p_lat[k] = p_lat[k-1];
        p_err[k] = p_err[k-1];
        p_ofs[k] = p_ofs[k-1];
      end
      p_tap[0] = tap_code;
      p_lat[0] = lat_code;
      p_err[0] = err_code;
      p_ofs[0] = ofs_code;
      if (partner_follows && !partner_up) begin
        if (state == 4'd3) ws_words++;
        if (ws_words >= 64) partner_up = 1'b1;
      end
      analog_word();
    end
  end

  // ---- data_out around word_clk's capturing edge (T7) -------------------------------------------------
  // In MISSION with full CLKW cycles: the time from each change of data_out to the nearest rise of
  // word_clk (the consumer's capturing edge), before or after it.
  real t_do = -1.0e9, t_wr = -1.0e9, min_gap = 1.0e9;
  int  n_caps = 0, n_do_changes = 0;
  wire cap_watch = model_on && clk_run && mission;
  always @(data_out) if (cap_watch) begin
    n_do_changes++;
    t_do = $realtime;
    if (t_do - t_wr < min_gap) min_gap = t_do - t_wr;
  end
  always @(posedge word_clk) if (cap_watch) begin
    n_caps++;
    t_wr = $realtime;
    if (t_wr - t_do < min_gap) min_gap = t_wr - t_do;
  end

  // ---- cases ----------------------------------------------------------------------------------------
  int cases = 0, failures = 0;
  task automatic report(input string name, input int ok, input string why);
    cases++;
    if (ok) $display("# case %s: pass", name);
    else begin
      failures++;
      $display("# case %s: MISS (%s)", name, why);
    end
  endtask

  task automatic wait_words(input int n);
    repeat (n) @(posedge clkw);
  endtask

  task automatic reg_write(input logic [5:0] a, input logic [15:0] d);
    @(negedge clkw);
    reg_addr  = a;
    reg_wdata = d;
    reg_we    = 1'b1;
    @(negedge clkw);
    reg_we    = 1'b0;
    reg_addr  = '0;
  endtask

  // codes held from idle_req's rise
  bit  watch_codes = 1'b0;
  int  code_changes = 0, bad_states = 0;
  logic [2:0] h_ctle;
  logic [5:0] h_tap, h_lat, h_err;
  logic [6:0] h_ofs;
  logic       h_half;
  always @(ctle_code or tap_code or lat_code or err_code or ofs_code or half_speed)
    if (watch_codes && {ctle_code, tap_code, lat_code, err_code, ofs_code, half_speed} !==
                       {h_ctle, h_tap, h_lat, h_err, h_ofs, h_half}) code_changes++;
  always @(state)
    if (watch_codes && !(state == 4'd5 || state == 4'd6 || state == 4'd7)) bad_states++;

  // One idle: idle_req rises 0.7 ns after a CLKW rise, D and E forced to zero at once; CLKW runs
  // 6 more words (clock_runs) or stops before its next rise; idle_req falls while it is stopped;
  // the restart has 40 runts of 2 to 150 ps, 0.1 to 1.5 ns apart, with D and E changing at other
  // times (every runt followed by an unknown-output check); then full cycles, the partner's words
  // slipped by 13 bits. Then: IDLE and WAKE seen, back in MISSION.
  task automatic idle_with_runts(input bit clock_runs, inout string why);
    real w;
    int  runts;
    bit  idle_seen;
    @(posedge clkw);
    #0.7;
    idle_req = 1'b1;
    model_on = 1'b0;
    din = '0;
    ein = '0;
    if (clock_runs) begin
      wait_words(6);
      clk_run = 1'b0;
    end else begin
      clk_run = 1'b0;   // the clock loop ends its cycle low: no further rise
    end
    #40;
    idle_seen = (state == 4'd6);
    idle_req = 1'b0;
    #7.3;
    runts = 0;
    for (int i = 0; i < 40; i++) begin
      w = 0.002 + ($urandom_range(148, 0) / 1000.0);
      din = $urandom;
      #($urandom_range(1400, 100) / 1000.0);
      ein = 4'($urandom);
      clkw = 1'b1;
      #(w) clkw = 1'b0;
      runts++;
      #0.05 check_known("after a runt");
      if (state == 4'd6) idle_seen = 1'b1;
    end
    #2.0;
    for (int i = 0; i < 13; i++) void'(prbs_next());
    model_on = 1'b1;
    clk_run = 1'b1;
    for (int i = 0; i < WAKE_WORDS + 300; i++) begin
      @(posedge clkw);
      if (state == 4'd6) idle_seen = 1'b1;
    end
    if (!idle_seen) why = $sformatf("IDLE never entered (%0s)", clock_runs ? "CLKW ran 6 words" : "CLKW stopped at once");
    else if (!mission) why = $sformatf("not back in MISSION (state %0d; %0s)", state, clock_runs ? "CLKW ran 6 words" : "CLKW stopped at once");
    else $display("#   icarus_runts: %0s, %0d runts at idle exit: IDLE, WAKE, back in MISSION", clock_runs ? "CLKW ran 6 words in idle" : "CLKW stopped at idle_req's rise", runts);
  endtask

  initial begin : main
    int cyc, n_unknown0;
    string why;
    for (int k = 0; k < PIPE; k++) begin
      p_tap[k] = '0; p_lat[k] = '0; p_err[k] = '0; p_ofs[k] = 7'd64;
    end
    idle_req  = 1'b0;
    din       = '0;
    ein       = '0;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    // Reset asserted at time 0 by a non-blocking assignment, so that its fall from x reaches every
    // flop's `negedge` event control after the processes have started (a blocking assignment at
    // time 0 may run first and be missed: a simulator artefact, not a circuit state).
    rst_n <= 1'b0;

    // ===== icarus_reset ===========================================================================
    #1;
    check_known("reset held, no clock, 1 ns");
    #50;
    check_all_addresses("reset held, no clock");
    idle_req = 1'b1;   // a primary input may move while the clock is stopped
    #10;
    check_known("reset held, no clock, idle_req high");
    idle_req = 1'b0;
    #10;
    clk_run = 1'b1;
    check_edges = 1'b1;
    wait_words(20);
    check_all_addresses("reset held, clock running");
    #1.3 rst_n = 1'b1;   // release off the clock's edges
    model_on = 1'b1;     // partner quiet: the lane goes on into OFFSET_CAL
    wait_words(3000);
    check_all_addresses("3000 words after release");
    why = "";
    if (n_unknown != 0)   // (an if, not ?: : Icarus 13 drops a string operand of ?:)
      why = $sformatf("%0d checks with an unknown output; first: %s", n_unknown, first_unknown);
    else if (state != 4'd2 && state != 4'd3)
      why = $sformatf("state %0d 3000 words after release: OFFSET_CAL (2) or WAIT_SIGNAL (3) expected", state);
    report("icarus_reset", why.len() == 0, why);

    // ===== icarus_runts ===========================================================================
    n_unknown0 = n_unknown;
    first_unknown = "";
    rst_n = 1'b0;          // asynchronous: no clock edge needed
    #1;
    check_known("reset re-asserted");
    ws_words = 0;
    partner_up = 1'b0;
    partner_follows = 1'b1;
    #2.1 rst_n = 1'b1;
    if (!$test$plusargs("full")) begin
      wait_words(4);
      reg_write(6'h00, 16'h0002);   // CTRL: half speed, set in WAIT_BIAS
    end
    cyc = 0;
    while (!mission && cyc < 200000) begin
      @(posedge clkw);
      cyc++;
    end
    why = "";
    if (!mission) why = $sformatf("no MISSION in %0d words (state %0d)", cyc, state);
    else if (!dut.trained) why = "MISSION without training";
    if (why.len() == 0) begin
      $display("#   icarus_runts: MISSION at %0s Gb/s after %0d words: ctle %0d tap %0d lat %0d err %0d ofs %0d flags %h",
               half_speed ? "5" : "10", cyc, ctle_code, tap_code, lat_code, err_code, ofs_code, flags);
      wait_words(200);
      {h_ctle, h_tap, h_lat, h_err, h_ofs, h_half} = {ctle_code, tap_code, lat_code, err_code,
                                                     ofs_code, half_speed};
      watch_codes = 1'b1;
      idle_with_runts(1'b1, why);   // CLKW runs 6 words with idle_req high before it stops
      if (why.len() == 0) idle_with_runts(1'b0, why);   // CLKW stops at once (no edge in idle)
      watch_codes = 1'b0;
      if (why.len() != 0) ;
      else if (code_changes != 0) why = $sformatf("codes changed %0d times from idle_req's rise", code_changes);
      else if (bad_states != 0) why = $sformatf("%0d states other than IDLE, WAKE and MISSION after idle (retraining)", bad_states);
      else if (n_unknown != n_unknown0) why = $sformatf("%0d checks with an unknown output; first: %s", n_unknown - n_unknown0, first_unknown);
    end
    report("icarus_runts", why.len() == 0, why);
    // ===== icarus_capture (T7), over the MISSION stretches of icarus_runts ==========================
    $display("#   icarus_capture: %0d capturing edges, %0d changes of data_out, nearest %.3f ns (CLKW period %.1f ns)",
             n_caps, n_do_changes, min_gap, TCK);
    why = "";
    if (n_caps < 100 || n_do_changes < 100) why = $sformatf("only %0d capturing edges, %0d changes", n_caps, n_do_changes);
    else if (min_gap < TCK / 2) why = $sformatf("data_out changed %.3f ns from a capturing edge of word_clk", min_gap);
    report("icarus_capture", why.len() == 0, why);
    $display("icarus_cases = %0d", cases);
    $display("icarus_failures = %0d", failures);
    $finish;
  end
endmodule
