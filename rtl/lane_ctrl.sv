// lane_ctrl: the receiver lane's control logic on CLKW (doc/registers.md, doc/blocks.md).
`include "lane_ctrl_defaults.svh"
module lane_ctrl #(
  parameter int WAIT_BIAS_WORDS = `LC_WAIT_BIAS_WORDS,
  parameter int WAKE_WORDS      = `LC_WAKE_WORDS,
  parameter int CHK_DELAY_WORDS = `LC_CHK_DELAY_WORDS
) (
  input  logic        clkw,        // word clock from cmos_div4: 312.5 MHz (156.25 MHz half speed)
  input  logic        rst_n,       // asynchronous assert, synchronous release (synchroniser inside)
  input  logic        idle_req,    // primary input; also wired straight to the analog IDLE (F7)
  input  logic [31:0] din,         // D[i] = i-th bit received of the 32 (bit 0 earliest)
  input  logic [3:0]  ein,         // E[k] = error sample of D[8k]: 1 when SUM was above the threshold
  input  logic [5:0]  reg_addr,    // register port on clkw
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [2:0]  ctle_code,   // -> CTLE_CODE[2:0]
  output logic [5:0]  tap_code,    // -> TAP_CODE[5:0]  (0 = tap current all dumped to VCC)
  output logic [5:0]  lat_code,    // -> LAT_CODE[5:0]  (latency rises with the code)
  output logic [5:0]  err_code,    // -> ERR_CODE[5:0]  (threshold at SUM rises with the code, 0 = none)
  output logic [6:0]  ofs_code,    // -> OFS_CODE[6:0]  (raising the code LOWERS SUM = SUMP-SUMN)
  output logic        half_speed,  // mode register bit: 5 Gb/s, tap dumped, CTLE code from its register
  output logic        word_clk,    // clkw / 2: the 64-bit word's clock (156.25 / 78.125 MHz)
  output logic [63:0] data_out,    // bits in order received, bit 0 earliest, launched on word_clk's fall
  output logic [3:0]  state,       // sequencer state (encoding in doc/registers.md)
  output logic        mission,     // 1 in MISSION
  output logic [8:0]  flags        // sticky flags (time-outs, live input at cal, latency run at an end...)
);
// The file holds both CTLE registers' reset values; CTLE_HALF (5 Gb/s) is used in lane_regs only.
/* verilator lint_off UNUSEDPARAM */
`include "lane_ctrl_mission.svh"
/* verilator lint_on UNUSEDPARAM */
  localparam logic [2:0] CTLE_RESET = CTLE_MISSION;   // CTLE_CODE at reset: the mission code

  logic        rst_s_n, idle_s;
  logic [31:0] din_q, gen_word, chk_word;
  logic [3:0]  ein_q;
  logic        retrain, tap_train, manual, prbs31, chk_en, gen_out, loopback, inject, chk_clr, sw_rearm;
  logic [2:0]  ctle10, ctle5, ctle_req;
  logic [5:0]  m_tap, m_lat, m_err, score_sel;
  logic [6:0]  m_ofs;
  logic        trained, trims_ok, chk_hold, seq_rearm;
  logic [55:0] trims;
  logic [6:0]  seq_flags;
  logic        chk_locked, drop_zero, drop_err;
  logic [31:0] chk_err;
  logic [47:0] chk_bits;
  logic [7:0]  chk_locks, chk_drops;
  logic [9:0]  min_score, score_val;
  logic [5:0]  run_lo, run_hi, thr_trained;
  logic [6:0]  ofs_spread, ofs_z;
  logic [31:0] train_words;

  lane_rst_sync u_rst (.clk(clkw), .arst_n(rst_n), .rst_n(rst_s_n));

  // idle_req's catcher: set at once by idle_req (no clock needed), cleared at a CLKW rise once
  // idle_req is low and the synchroniser has passed the request on (or in reset). An idle whose
  // CLKW stopped before any edge is still seen at wake (IDLE, WAKE, the checker re-armed), and the
  // synchroniser sees the request for at least one word. The set's release is asynchronous to
  // CLKW: a late release is resolved by the two flops of the synchroniser that follow.
  // (rst_s_n is a synchronous clear here: the flop's asynchronous control is idle_req's set)
  logic idle_catch;
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge clkw or posedge idle_req) begin
    if (idle_req)                idle_catch <= 1'b1;
    else if (!rst_s_n || idle_s) idle_catch <= 1'b0;
  end
  /* verilator lint_on SYNCASYNCNET */
  lane_sync2 u_idle (.clk(clkw), .rst_n(rst_s_n), .d(idle_catch), .q(idle_s));

  // D and E launch on CKW's falling edge: one register stage on the rising edge
  always_ff @(posedge clkw or negedge rst_s_n) begin
    if (!rst_s_n) begin
      din_q <= '0;
      ein_q <= '0;
    end else begin
      din_q <= din;
      ein_q <= ein;
    end
  end
  assign ctle_req = half_speed ? ctle5 : ctle10;

  // the checker's input: CHK_DELAY_WORDS (at least 1) words behind din_q (or the generator in
  // loopback), word g of the line at [32g +: 32]; it shifts in every state, so at wake it holds
  // words received after idle
  logic [32*CHK_DELAY_WORDS-1:0] chk_line;
  always_ff @(posedge clkw or negedge rst_s_n) begin
    if (!rst_s_n) chk_line <= '0;
    else begin
      chk_line[31:0] <= loopback ? gen_word : din_q;
      for (int g = 1; g < CHK_DELAY_WORDS; g++) chk_line[32*g +: 32] <= chk_line[32*(g-1) +: 32];
    end
  end
  assign chk_word = chk_line[32*(CHK_DELAY_WORDS-1) +: 32];

  lane_word12 u_word (.clk(clkw), .rst_n(rst_s_n), .w(gen_out ? gen_word : din_q),
                      .word_clk(word_clk), .data_out(data_out));

  lane_prbs_gen u_gen (.clk(clkw), .rst_n(rst_s_n), .mode31(prbs31), .inject(inject),
                       .word(gen_word));

  lane_prbs_chk u_chk (
    .clk(clkw), .rst_n(rst_s_n), .en(chk_en && !chk_hold && !idle_s), .mode31(prbs31),
    .rearm(sw_rearm || seq_rearm), .clr(chk_clr), .din(chk_word), .locked(chk_locked),
    .err_cnt(chk_err), .bit_cnt(chk_bits), .lock_cnt(chk_locks), .drop_cnt(chk_drops),
    .drop_zero(drop_zero), .drop_err(drop_err)
  );

  lane_seq #(.WAIT_BIAS_WORDS(WAIT_BIAS_WORDS), .WAKE_WORDS(WAKE_WORDS), .CTLE_RESET(CTLE_RESET)) u_seq (
    .clk(clkw), .rst_n(rst_s_n), .idle_s(idle_s), .din(din_q), .ein(ein_q),
    .half_speed(half_speed), .manual(manual), .retrain(retrain), .tap_train(tap_train),
    .ctle_req(ctle_req), .m_tap(m_tap), .m_lat(m_lat), .m_err(m_err), .m_ofs(m_ofs),
    .score_sel(score_sel), .state(state), .mission(mission), .trained(trained),
    .trims_ok(trims_ok), .trims(trims), .ctle_code(ctle_code), .tap_code(tap_code),
    .lat_code(lat_code), .err_code(err_code), .ofs_code(ofs_code), .chk_hold(chk_hold),
    .chk_rearm(seq_rearm), .flag_set(seq_flags), .min_score(min_score), .run_lo(run_lo),
    .run_hi(run_hi), .score_val(score_val), .thr_trained(thr_trained), .ofs_spread(ofs_spread),
    .ofs_z(ofs_z), .train_words(train_words)
  );

  lane_regs u_regs (
    .clk(clkw), .rst_n(rst_s_n), .addr(reg_addr), .wdata(reg_wdata), .we(reg_we),
    .rdata(reg_rdata), .state(state), .mission(mission), .trained(trained), .idle_s(idle_s),
    .trims_ok(trims_ok), .trims(trims),
    .ctle_code(ctle_code), .tap_code(tap_code), .lat_code(lat_code), .err_code(err_code),
    .ofs_code(ofs_code), .flag_set({seq_flags[6], drop_err, drop_zero, seq_flags[5:0]}),
    .chk_locked(chk_locked),
    .chk_err(chk_err), .chk_bits(chk_bits), .chk_locks(chk_locks), .chk_drops(chk_drops),
    .min_score(min_score), .run_lo(run_lo), .run_hi(run_hi), .score_val(score_val),
    .thr_trained(thr_trained), .ofs_spread(ofs_spread), .ofs_z(ofs_z), .train_words(train_words),
    .retrain(retrain), .tap_train(tap_train), .half_speed(half_speed), .manual(manual),
    .ctle10(ctle10), .ctle5(ctle5),
    .m_tap(m_tap), .m_lat(m_lat), .m_err(m_err), .m_ofs(m_ofs), .prbs31(prbs31),
    .chk_en(chk_en), .gen_out(gen_out), .loopback(loopback), .inject(inject), .chk_clr(chk_clr),
    .chk_rearm(sw_rearm), .score_sel(score_sel), .flags(flags)
  );

endmodule
