`include "lane_ctrl_defaults.svh"
// Bring-up sequencer: RESET -> WAIT_BIAS (a fixed count) -> OFFSET_CAL -> WAIT_SIGNAL -> TAP_TRAIN
// -> MISSION, plus IDLE and WAKE. Owns the code outputs (registered, so the DACs see clean codes).
//  - idle (synchronised idle_req) from any state -> IDLE: every engine and code holds.
//  - IDLE -> WAKE when idle_req falls; WAKE waits WAKE_WORDS, re-arms the PRBS checker and returns
//    to MISSION if the lane was trained (or in manual mode), else starts the offset calibration. A
//    word slip never retrains: MISSION has no exit on checker errors.
//  - retrain (register), a change of the CTLE code in force or of the speed: OFFSET_CAL again.
//  - manual mode: the registers set every code; training is skipped or aborted (MISSION); leaving
//    manual mode trains again.
//  - the tap is dumped (code 0) from reset until TAP_TRAIN starts, and always at half speed.
module lane_seq #(
  parameter int WAIT_BIAS_WORDS = `LC_WAIT_BIAS_WORDS,
  parameter int WAKE_WORDS      = `LC_WAKE_WORDS
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        idle_s,
  input  logic [31:0] din,
  input  logic [3:0]  ein,
  input  logic        half_speed,
  input  logic        manual,
  input  logic        retrain,
  input  logic [2:0]  ctle_code,
  input  logic [5:0]  m_tap,
  input  logic [5:0]  m_lat,
  input  logic [5:0]  m_err,
  input  logic [6:0]  m_ofs,
  input  logic [5:0]  score_sel,
  output logic [3:0]  state,
  output logic        mission,
  output logic        trained,
  output logic [5:0]  tap_code,
  output logic [5:0]  lat_code,
  output logic [5:0]  err_code,
  output logic [6:0]  ofs_code,
  output logic        chk_hold,     // IDLE and WAKE: the checker holds
  output logic        chk_rearm,    // pulse at the end of WAKE
  output logic [5:0]  flag_set,     // OFS_END, OFS_LIVE, OFS_TIMEOUT, SIG_TIMEOUT, TAP_END, LAT_END
  output logic [9:0]  min_score,
  output logic [5:0]  run_lo,
  output logic [5:0]  run_hi,
  output logic [9:0]  score_val,
  output logic [5:0]  thr_trained,
  output logic [6:0]  ofs_spread,
  output logic [6:0]  ofs_z,
  output logic [31:0] train_words
);
  localparam logic [3:0] S_RESET = 4'd0, S_WAIT_BIAS = 4'd1, S_OFFSET_CAL = 4'd2,
                         S_WAIT_SIGNAL = 4'd3, S_TAP_TRAIN = 4'd4, S_MISSION = 4'd5,
                         S_IDLE = 4'd6, S_WAKE = 4'd7;
  localparam logic [15:0] BIAS_N = 16'(WAIT_BIAS_WORDS - 1);
  localparam logic [15:0] WAKE_N = 16'(WAKE_WORDS - 1);

  logic [15:0] wcnt;
  logic        tap_en, manual_q, half_q;
  logic [2:0]  ctle_q;
  logic        oc_start, sd_start, tt_start;
  logic        oc_done, sd_done, tt_done;
  logic        oc_end, oc_live, oc_to, sd_to, tt_tap_end, tt_lat_end;
  logic [5:0]  oc_err, sd_err, tt_tap, tt_lat, tt_err;
  logic [6:0]  oc_ofs;
  logic [6:0]  oc_zq;
  logic [3:0]  nxt;
  logic        start_cal, start_sd, start_tt, counting;
  logic        ctle_change;
  logic        tap_en_nxt;
  logic [5:0]  tap_q;

  assign ctle_change = (ctle_code != ctle_q) || (half_speed != half_q);

  // next state
  always_comb begin
    nxt       = state;
    start_cal = 1'b0;
    start_sd  = 1'b0;
    start_tt  = 1'b0;
    if (idle_s) begin
      nxt = S_IDLE;
    end else begin
      unique case (state)
        S_RESET:     nxt = S_WAIT_BIAS;
        S_WAIT_BIAS: if (wcnt == BIAS_N) begin
          if (manual) nxt = S_MISSION;
          else begin
            nxt       = S_OFFSET_CAL;
            start_cal = 1'b1;
          end
        end
        S_OFFSET_CAL: if (oc_done) begin
          nxt      = S_WAIT_SIGNAL;
          start_sd = 1'b1;
        end
        S_WAIT_SIGNAL: if (sd_done) begin
          nxt      = S_TAP_TRAIN;
          start_tt = 1'b1;
        end
        S_TAP_TRAIN: if (tt_done) nxt = S_MISSION;
        S_MISSION:   ;
        S_IDLE:      nxt = S_WAKE;
        S_WAKE: if (wcnt == WAKE_N) begin
          if (trained || manual) nxt = S_MISSION;
          else begin
            nxt       = S_OFFSET_CAL;
            start_cal = 1'b1;
          end
        end
        default:     nxt = S_RESET;
      endcase
      // overrides in the working states
      if (state == S_OFFSET_CAL || state == S_WAIT_SIGNAL || state == S_TAP_TRAIN ||
          state == S_MISSION) begin
        if (manual) begin
          nxt       = S_MISSION;       // training skipped or aborted: the registers set the codes
          start_sd  = 1'b0;
          start_tt  = 1'b0;
        end else if (retrain || ctle_change || manual_q) begin
          nxt       = S_OFFSET_CAL;    // retrain, CTLE code or speed changed, manual mode left
          start_cal = 1'b1;
          start_sd  = 1'b0;
          start_tt  = 1'b0;
        end
      end
    end
  end

  assign counting = (state == S_WAIT_BIAS) || (state == S_OFFSET_CAL) ||
                    (state == S_WAIT_SIGNAL) || (state == S_TAP_TRAIN);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_RESET;
      wcnt        <= '0;
      trained     <= 1'b0;
      tap_en      <= 1'b0;
      manual_q    <= 1'b0;
      half_q      <= 1'b0;
      ctle_q      <= '0;
      oc_start    <= 1'b0;
      sd_start    <= 1'b0;
      tt_start    <= 1'b0;
      chk_rearm   <= 1'b0;
      train_words <= '0;
    end else begin
      state     <= nxt;
      oc_start  <= start_cal;
      sd_start  <= start_sd;
      tt_start  <= start_tt;
      chk_rearm <= (state == S_WAKE) && (nxt != S_WAKE);
      manual_q  <= manual;
      if (state != S_IDLE && state != S_WAKE) begin   // a change made in idle is acted on after wake
        half_q <= half_speed;
        ctle_q <= ctle_code;
      end
      wcnt      <= (nxt == state) ? wcnt + 16'd1 : 16'd0;
      tap_en    <= tap_en_nxt;
      if (start_cal) begin
        trained     <= 1'b0;
        train_words <= (state == S_WAIT_BIAS) ? train_words + 32'd1 : 32'd0;
      end else if (counting && train_words != '1) begin
        train_words <= train_words + 32'd1;
      end
      if (nxt == S_MISSION && state == S_TAP_TRAIN) trained <= 1'b1;
    end
  end

  // the engines see the words one cycle after the sequencer's start pulse; they run in their state
  lane_ofscal u_ofscal (
    .clk, .rst_n, .start(oc_start), .run(state == S_OFFSET_CAL && !start_cal), .din, .ein,
    .ofs(oc_ofs), .err(oc_err), .done(oc_done), .f_end(oc_end), .f_live(oc_live),
    .f_timeout(oc_to), .z_quiet(oc_zq), .z_last(ofs_z), .spread_last(ofs_spread)
  );
  lane_sigdet u_sigdet (
    .clk, .rst_n, .start(sd_start), .run(state == S_WAIT_SIGNAL && !start_cal), .z(oc_zq), .ein,
    .err(sd_err), .done(sd_done), .f_timeout(sd_to)
  );
  lane_train u_train (
    .clk, .rst_n, .start(tt_start), .run(state == S_TAP_TRAIN && !start_cal), .half(half_speed),
    .din, .ein, .score_sel, .tap(tt_tap), .lat(tt_lat), .err(tt_err), .thr(thr_trained),
    .done(tt_done), .f_tap_end(tt_tap_end), .f_lat_end(tt_lat_end), .min_score, .run_lo, .run_hi,
    .score_val
  );

  assign flag_set = {tt_lat_end, tt_tap_end, sd_to, oc_to, oc_live, oc_end};
  assign mission  = (state == S_MISSION);
  assign chk_hold = (state == S_IDLE) || (state == S_WAKE);

  // registered code outputs; the tap is dumped from the edge that enters OFFSET_CAL, and at half
  // speed by a gate after the register (half_speed is itself a register output)
  assign tap_en_nxt = start_cal ? 1'b0 : (start_tt ? 1'b1 : tap_en);
  assign tap_code   = half_speed ? 6'd0 : tap_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tap_q    <= `LC_TAP_RESET;
      lat_code <= `LC_LAT_RESET;
      err_code <= `LC_ERR_RESET;
      ofs_code <= `LC_OFS_RESET;
    end else if (manual) begin
      tap_q    <= m_tap;
      lat_code <= m_lat;
      err_code <= m_err;
      ofs_code <= m_ofs;
    end else begin
      tap_q    <= tap_en_nxt ? tt_tap : 6'd0;
      lat_code <= tt_lat;
      ofs_code <= oc_ofs;
      unique case (state)
        S_OFFSET_CAL:  err_code <= oc_err;
        S_WAIT_SIGNAL: err_code <= sd_err;
        S_TAP_TRAIN:   err_code <= tt_err;
        default:       ;
      endcase
    end
  end
endmodule
