// Bring-up sequencer of lane_ctrl; owns the code outputs.
`include "lane_ctrl_defaults.svh"
module lane_seq #(
  parameter int         WAIT_BIAS_WORDS = `LC_WAIT_BIAS_WORDS,
  parameter int         WAKE_WORDS      = `LC_WAKE_WORDS,
  parameter logic [2:0] CTLE_RESET      = 3'd0,
  parameter logic [6:0] OFS_RESET       = `LC_OFS_RESET
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        idle_s,
  input  logic [31:0] din,
  input  logic [3:0]  ein,
  input  logic        half_speed,
  input  logic        manual,
  input  logic        retrain,
  input  logic        tap_train,
  input  logic [2:0]  ctle_req,     // CTLE code of the speed in force (CTLE10 or CTLE5)
  input  logic [5:0]  m_tap,
  input  logic [5:0]  m_lat,
  input  logic [5:0]  m_err,
  input  logic [6:0]  m_ofs,
  input  logic [5:0]  score_sel,
  output logic [3:0]  state,
  output logic        mission,
  output logic        trained,
  output logic        trims_ok,     // the eight trims were taken (a whole sweep without time-out)
  output logic [55:0] trims,        // trim of CTLE code k at [7k+6:7k]
  output logic [2:0]  ctle_code,
  output logic [5:0]  tap_code,
  output logic [5:0]  lat_code,
  output logic [5:0]  err_code,
  output logic [6:0]  ofs_code,
  output logic        chk_hold,     // IDLE and WAKE: the checker holds
  output logic        chk_rearm,    // pulse at the end of WAKE
  output logic [6:0]  flag_set,     // OFS_END, OFS_LIVE, OFS_TIMEOUT, SIG_TIMEOUT, TAP_END, LAT_END, SIG_LOST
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
                         S_IDLE = 4'd6, S_WAKE = 4'd7, S_SIG_CHECK = 4'd8;
  localparam logic [15:0] BIAS_N = 16'(WAIT_BIAS_WORDS - 1);
  localparam logic [15:0] WAKE_N = 16'(WAKE_WORDS - 1);

  logic [15:0] wcnt;
  logic        tap_en, manual_q, half_q;
  logic [2:0]  req_q;
  logic        oc_start, sd_start, tt_start, sd_check;
  logic        oc_done, sd_done, sd_lost, tt_done;
  logic        oc_end, oc_live, oc_to, sd_to, tt_tap_end, tt_lat_end;
  logic [5:0]  oc_err, sd_err, tt_tap, tt_lat, tt_err;
  logic [6:0]  oc_ofs;
  logic [6:0]  oc_zq, z_max;
  logic [3:0]  nxt;
  logic        start_cal, next_cal, start_sd, start_chk, start_tt, counting;
  logic        req_change, training, working, hold_codes;
  logic        tap_en_nxt;
  logic [5:0]  tap_q;
  logic [2:0]  cal_code;          // CTLE code being trimmed
  logic [2:0]  cal_left;          // codes still to trim after cal_code
  logic [6:0]  trim [8];
  logic [6:0]  trim_req;          // the stored trim of the requested code (bypassing this edge's write)

  assign req_change = (ctle_req != req_q) || (half_speed != half_q);
  assign training   = (state == S_WAIT_SIGNAL) || (state == S_TAP_TRAIN) || (state == S_SIG_CHECK);
  assign working    = training || (state == S_OFFSET_CAL) || (state == S_MISSION);

  // next state
  always_comb begin
    nxt       = state;
    start_cal = 1'b0;
    next_cal  = 1'b0;
    start_sd  = 1'b0;
    start_chk = 1'b0;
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
          if (cal_left == 3'd0 || oc_to) begin
            nxt      = S_WAIT_SIGNAL;
            start_sd = 1'b1;
          end else begin
            next_cal = 1'b1;           // the next CTLE code of the sweep
          end
        end
        S_WAIT_SIGNAL: if (sd_done) begin
          nxt      = S_TAP_TRAIN;
          start_tt = 1'b1;
        end
        S_TAP_TRAIN: if (tt_done) begin
          nxt       = S_SIG_CHECK;
          start_chk = 1'b1;
        end
        S_SIG_CHECK: if (sd_done) nxt = S_MISSION;
          else if (sd_lost) begin
            nxt      = S_WAIT_SIGNAL;  // the partner left during training: wait and train again
            start_sd = 1'b1;
          end
        S_MISSION:   ;
        S_IDLE:      nxt = S_WAKE;
        S_WAKE: if (wcnt == WAKE_N) begin
          if (trained || manual) nxt = S_MISSION;
          else if (trims_ok) begin
            nxt      = S_WAIT_SIGNAL;
            start_sd = 1'b1;
          end else begin
            nxt       = S_OFFSET_CAL;
            start_cal = 1'b1;
          end
        end
        default:     nxt = S_RESET;
      endcase
      // overrides in the working states
      if (working) begin
        if (manual) begin
          nxt       = S_MISSION;       // training skipped or aborted: the registers set the codes
          next_cal  = 1'b0;
          start_sd  = 1'b0;
          start_chk = 1'b0;
          start_tt  = 1'b0;
        end else if (retrain || (manual_q && !trims_ok)) begin
          nxt       = S_OFFSET_CAL;    // the whole bring-up again (the partner quiet)
          start_cal = 1'b1;
          next_cal  = 1'b0;
          start_sd  = 1'b0;
          start_chk = 1'b0;
          start_tt  = 1'b0;
        end else if (state != S_OFFSET_CAL &&
                     (tap_train || manual_q || (training && req_change))) begin
          nxt       = S_WAIT_SIGNAL;   // train on the live link with the stored trims
          start_sd  = 1'b1;
          start_chk = 1'b0;
          start_tt  = 1'b0;
        end
      end
    end
  end

  assign counting = (state == S_WAIT_BIAS) || (state == S_OFFSET_CAL) || training;
  assign hold_codes = (nxt == S_IDLE) || (nxt == S_WAKE);
  assign trim_req = (state == S_OFFSET_CAL && oc_done && cal_code == ctle_req) ? oc_ofs
                                                                             : trim[ctle_req];
  always_comb
    for (int k = 0; k < 8; k++) trims[7*k +: 7] = trim[k];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_RESET;
      wcnt        <= '0;
      trained     <= 1'b0;
      tap_en      <= 1'b0;
      manual_q    <= 1'b0;
      half_q      <= 1'b0;
      req_q       <= CTLE_RESET;
      oc_start    <= 1'b0;
      sd_start    <= 1'b0;
      sd_check    <= 1'b0;
      tt_start    <= 1'b0;
      chk_rearm   <= 1'b0;
      train_words <= '0;
      cal_code    <= CTLE_RESET;
      cal_left    <= '0;
      z_max       <= '0;
      trims_ok    <= 1'b0;
      for (int k = 0; k < 8; k++) trim[k] <= OFS_RESET;
    end else begin
      state     <= nxt;
      oc_start  <= start_cal || next_cal;
      sd_start  <= start_sd || start_chk;
      sd_check  <= start_chk;
      tt_start  <= start_tt;
      chk_rearm <= (state == S_WAKE) && (nxt != S_WAKE);
      manual_q  <= manual;
      if (state != S_IDLE && state != S_WAKE) begin   // a change made in idle is acted on after wake
        half_q <= half_speed;
        req_q  <= ctle_req;
      end
      wcnt      <= (nxt == state) ? wcnt + 16'd1 : 16'd0;
      tap_en    <= tap_en_nxt;
      // the sweep of OFFSET_CAL: the code in force first, then the others in turn
      if (start_cal) begin
        cal_code <= ctle_req;
        cal_left <= 3'd7;
        z_max    <= '0;
        trims_ok <= 1'b0;
      end else if (state == S_OFFSET_CAL && oc_done) begin
        trim[cal_code] <= oc_ofs;
        if (oc_zq > z_max) z_max <= oc_zq;
        if (next_cal) begin
          cal_code <= cal_code + 3'd1;
          cal_left <= cal_left - 3'd1;
        end else if (cal_left == 3'd0 && !oc_to) begin
          trims_ok <= 1'b1;
        end
      end
      if (start_cal) begin
        trained     <= 1'b0;
        train_words <= (state == S_WAIT_BIAS) ? train_words + 32'd1 : 32'd0;
      end else if (start_sd && (state == S_MISSION || state == S_WAKE)) begin
        trained     <= 1'b0;
        train_words <= 32'd0;
      end else if (start_sd) begin
        trained     <= 1'b0;
        if (train_words != '1) train_words <= train_words + 32'd1;
      end else if (counting && train_words != '1) begin
        train_words <= train_words + 32'd1;
      end
      if (nxt == S_MISSION && state == S_SIG_CHECK) trained <= 1'b1;
    end
  end

  // the engines see the words one cycle after the sequencer's start pulse; they run in their state
  lane_ofscal #(.OFS_RESET(OFS_RESET)) u_ofscal (
    .clk, .rst_n, .start(oc_start), .run(state == S_OFFSET_CAL && !start_cal && !next_cal), .din,
    .ein, .ofs(oc_ofs), .err(oc_err), .done(oc_done), .f_end(oc_end), .f_live(oc_live),
    .f_timeout(oc_to), .z_quiet(oc_zq), .z_last(ofs_z), .spread_last(ofs_spread)
  );
  lane_sigdet u_sigdet (
    .clk, .rst_n, .start(sd_start), .check(sd_check),
    .run((state == S_WAIT_SIGNAL || state == S_SIG_CHECK) && !start_cal && !start_sd),
    .z(z_max), .ein, .err(sd_err), .done(sd_done), .lost(sd_lost), .f_timeout(sd_to)
  );
  lane_train u_train (
    .clk, .rst_n, .start(tt_start), .run(state == S_TAP_TRAIN && !start_cal && !start_sd),
    .half(half_speed), .din, .ein, .score_sel, .tap(tt_tap), .lat(tt_lat), .err(tt_err),
    .thr(thr_trained), .done(tt_done), .f_tap_end(tt_tap_end), .f_lat_end(tt_lat_end), .min_score,
    .run_lo, .run_hi, .score_val
  );

  assign flag_set = {state == S_SIG_CHECK && sd_lost, tt_lat_end, tt_tap_end, sd_to, oc_to, oc_live,
                     oc_end};
  assign mission  = (state == S_MISSION);
  assign chk_hold = (state == S_IDLE) || (state == S_WAKE);

  // registered code outputs; the tap is dumped from the edge that enters OFFSET_CAL, WAIT_SIGNAL or
  // SIG_CHECK and restored by a passed check, and at half speed by a gate after the register
  // (half_speed is itself a register output)
  assign tap_en_nxt = (start_cal || start_sd || start_chk) ? 1'b0 :
                      (start_tt || (state == S_SIG_CHECK && nxt == S_MISSION)) ? 1'b1 : tap_en;
  assign tap_code   = half_speed ? 6'd0 : tap_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctle_code <= CTLE_RESET;
      tap_q     <= `LC_TAP_RESET;
      lat_code  <= `LC_LAT_RESET;
      err_code  <= `LC_ERR_RESET;
      ofs_code  <= OFS_RESET;
    end else begin
      // CTLE code: the sweep's in OFFSET_CAL, else the register's; held in IDLE and WAKE
      if (nxt == S_OFFSET_CAL) ctle_code <= next_cal ? cal_code + 3'd1 :
                                            (start_cal ? ctle_req : cal_code);
      else if (!hold_codes)    ctle_code <= ctle_req;
      if (manual) begin
        tap_q    <= m_tap;
        lat_code <= m_lat;
        err_code <= m_err;
        ofs_code <= m_ofs;
      end else begin
        tap_q    <= tap_en_nxt ? tt_tap : 6'd0;
        lat_code <= tt_lat;
        if (nxt == S_OFFSET_CAL)  ofs_code <= oc_ofs;
        else if (!hold_codes)     ofs_code <= trim_req;
        unique case (nxt)
          S_OFFSET_CAL:  err_code <= oc_err;
          S_WAIT_SIGNAL: err_code <= sd_err;
          S_TAP_TRAIN:   err_code <= tt_err;
          S_SIG_CHECK:   err_code <= sd_err;
          S_MISSION:     err_code <= tt_err;
          default:       ;
        endcase
      end
    end
  end
endmodule
