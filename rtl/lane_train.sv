// Tap, threshold and latency training (TAP_TRAIN) of lane_ctrl.
`include "lane_ctrl_defaults.svh"
module lane_train #(
  parameter int         SETTLE_WORDS    = `LC_SETTLE_WORDS,
  parameter int         LMS_SHIFT       = `LC_LMS_SHIFT,
  parameter int         LMS_COARSE_SHIFT = `LC_LMS_COARSE_SHIFT,
  parameter int         LMS_COARSE_WORDS = `LC_LMS_COARSE_WORDS,
  parameter int         LMS_FIRST_WORDS = `LC_LMS_FIRST_WORDS,
  parameter int         LMS_STEP_WORDS  = `LC_LMS_STEP_WORDS,
  parameter int         LMS_FINAL_WORDS = `LC_LMS_FINAL_WORDS,
  parameter int         LMS_LEVEL_WORDS = `LC_LMS_LEVEL_WORDS,
  parameter int         Q_SHIFT         = `LC_Q_SHIFT,
  parameter int         TAP_HIT_SHIFT   = `LC_TAP_HIT_SHIFT,
  parameter int         TAP_UP_RATIO    = `LC_TAP_UP_RATIO,
  parameter int         SCORE_QUARTERS  = `LC_SCORE_QUARTERS,
  parameter int         LMS_MEAN_SHIFT  = `LC_LMS_MEAN_SHIFT,
  parameter int         SCORE_WORDS     = `LC_SCORE_WORDS,
  parameter int         SCORE_TOL       = `LC_SCORE_TOL,
  parameter int         SCORE_REF_SHIFT = `LC_SCORE_REF_SHIFT,
  parameter int         SCORE_GAP       = `LC_SCORE_GAP,
  parameter logic [5:0] THR_START       = `LC_THR_START,
  parameter logic [5:0] LAT_RESET       = `LC_LAT_RESET,
  parameter logic [5:0] LAT_START       = `LC_LAT_START,
  parameter logic [5:0] TAP_RESET       = `LC_TAP_RESET
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,      // one cycle: (re)start from tap 0
  input  logic        run,        // the sequencer is in TAP_TRAIN; everything holds when low
  input  logic        half,       // half speed: threshold only, no scan
  input  logic [31:0] din,
  input  logic [3:0]  ein,
  input  logic [5:0]  score_sel,
  output logic [5:0]  tap,
  output logic [5:0]  lat,
  output logic [5:0]  err,
  output logic [5:0]  thr,        // trained threshold (ones' level), at the end of training
  output logic        done,
  output logic        f_tap_end,  // pulse: tap or threshold trained to an end of its range
  output logic        f_lat_end,  // pulse: the best latency run touches code 0 or 63
  output logic [9:0]  min_score,
  output logic [5:0]  run_lo,
  output logic [5:0]  run_hi,
  output logic [9:0]  score_val
);
  typedef enum logic [3:0] {T_IDLE, T_SET, T_LMS, T_SSET, T_SCORE, T_PICK, T_FSET, T_FIN, T_LVL} phase_t;

  localparam int          AW       = 6 + LMS_SHIFT;
  localparam logic [15:0] SETTLE_N = 16'(SETTLE_WORDS - 1);
  localparam logic [15:0] FIRST_N  = 16'(LMS_FIRST_WORDS - 1);
  localparam logic [15:0] STEP_N   = 16'((LMS_STEP_WORDS > 0) ? LMS_STEP_WORDS - 1 : 0);
  localparam logic [15:0] FINAL_N  = 16'(LMS_FINAL_WORDS - 1);
  localparam logic [15:0] LEVEL_N  = 16'(LMS_LEVEL_WORDS - 1);
  localparam logic [15:0] SCORE_N  = 16'(SCORE_WORDS - 1);
  localparam logic [10:0] TOL      = 11'(SCORE_TOL);
  localparam logic [3:0]  GAP_N    = 4'(SCORE_GAP);
  localparam logic [15:0] COARSE_N = 16'(LMS_COARSE_WORDS);
  localparam int          GEAR     = LMS_SHIFT - LMS_COARSE_SHIFT;
  localparam int          SW       = AW + LMS_MEAN_SHIFT;
  localparam logic [15:0] MEAN_N   = 16'(1 << LMS_MEAN_SHIFT);
  localparam logic [15:0] FRAC_W   = 16'(SCORE_WORDS >> LMS_SHIFT);   // score words a fraction step
  localparam logic signed [7:0] QDN = 8'(1 - (1 << Q_SHIFT));   // quantile: the step down on E = 0
  localparam logic signed [7:0] TAP_DN = 8'(1 << (LMS_SHIFT - TAP_HIT_SHIFT));   // tap step on a hit after a 1
  localparam logic signed [7:0] TAP_UP = 8'(TAP_UP_RATIO << (LMS_SHIFT - TAP_HIT_SHIFT));   // after a 0

  phase_t          ph;
  logic [15:0]     wcnt;
  logic [AW-1:0]   tap_acc, thr_acc, tap_nxt, thr_nxt;
  logic [AW-1:0]   tap0, thr0;       // the start tap and threshold: every scan code and the final LMS
  logic [SW-1:0]   tap_sum, thr_sum;  // sums of the accumulators over an LMS run's last window
  logic            d31, first, half_q;
  logic [5:0]      code;
  logic [12:0]     hits, hits_tot;   // up to 4 * SCORE_WORDS
  logic [9:0]      scores [64];
  logic [9:0]      sc, max_score;
  logic [6:0]      idx;
  logic [5:0]      cur_start, best_start;
  logic [6:0]      best_len;
  logic            cur_open;         // a run is open (its gap not yet longer than SCORE_GAP)
  logic [3:0]      gap;              // codes above the limit since the run's last code within it

  // what adapts in this phase: the tap (10 Gb/s LMS runs), the threshold (the start and final LMS
  // at the low quantile; the level run and half speed at the median); held otherwise
  logic tap_on, thr_on, quant;
  assign tap_on = !half_q && (ph == T_LMS || ph == T_FIN);
  assign thr_on = (ph == T_LMS && first) || ph == T_FIN || ph == T_LVL;
  assign quant  = !half_q && (ph == T_LMS || ph == T_FIN);

  // one word of sign-sign updates and score hits
  logic signed [7:0] tap_d, thr_d;
  logic [2:0]        miss;
  always_comb begin
    tap_d = '0;
    thr_d = '0;
    miss  = '0;
    for (int k = 0; k < 4; k++) begin
      if (din[8*k]) begin
        if (!ein[k]) begin                       // a hit: the tap moves only on a hit
          if ((k == 0) ? d31 : din[8*k-1]) tap_d = tap_d - TAP_DN;   // after a 1: over-equalised
          else                              tap_d = tap_d + TAP_UP;   // after a 0: under-equalised
        end
        if (ein[k])     thr_d = thr_d + 8'sd1;
        else if (quant) thr_d = thr_d + QDN;
        else            thr_d = thr_d - 8'sd1;
        if (!ein[k]) miss = miss + 3'd1;
      end
    end
  end

  function automatic logic [AW-1:0] sat_add(input logic [AW-1:0] a, input logic signed [7:0] d,
                                            input logic coarse);
    logic signed [AW+9:0] w, dw;
    dw = (AW+10)'(d);
    if (coarse) dw = dw <<< GEAR;
    w = $signed({10'b0, a}) + dw;
    if (w < 0)                                     return '0;
    else if (w > $signed({10'b0, {AW{1'b1}}}))     return '1;
    else                                           return w[AW-1:0];
  endfunction

  logic coarse;
  assign coarse   = (wcnt < COARSE_N);
  assign tap_nxt  = tap_on ? sat_add(tap_acc, tap_d, coarse) : tap_acc;
  assign thr_nxt  = thr_on ? sat_add(thr_acc, thr_d, coarse) : thr_acc;
  assign tap      = tap_acc[AW-1 -: 6];
  assign hits_tot = hits + {10'b0, miss};
  assign sc       = (hits_tot > 13'd1023) ? 10'd1023 : hits_tot[9:0];

  // means over the last window: the sum with this word's value, rounded, LMS_SHIFT fraction bits
  logic          mean_win, last_lms;
  logic [15:0]   run_n;
  logic [SW-1:0] tap_sum_nxt, thr_sum_nxt, tap_mean_w, thr_mean_w;
  logic [AW-1:0] tap_mean, thr_mean;
  always_comb begin
    unique case (ph)
      T_FIN:   run_n = FINAL_N;
      T_LVL:   run_n = LEVEL_N;
      default: run_n = first ? FIRST_N : STEP_N;
    endcase
  end
  assign last_lms    = (wcnt == run_n);
  assign mean_win    = (wcnt > run_n - MEAN_N);
  assign tap_sum_nxt = tap_sum + SW'(tap_nxt);
  assign thr_sum_nxt = thr_sum + SW'(thr_nxt);
  assign tap_mean_w  = (tap_sum_nxt + SW'(MEAN_N >> 1)) >> LMS_MEAN_SHIFT;
  assign thr_mean_w  = (thr_sum_nxt + SW'(MEAN_N >> 1)) >> LMS_MEAN_SHIFT;
  assign tap_mean    = tap_mean_w[AW-1:0];   // a mean of AW-bit values: never above the AW-bit range
  assign thr_mean    = thr_mean_w[AW-1:0];
  logic unused_mean;
  assign unused_mean = ^{tap_mean_w[SW-1:AW], thr_mean_w[SW-1:AW]};

  // the score's error threshold: SCORE_QUARTERS / 4 of THR0's level with LMS_SHIFT fraction bits;
  // ERR is its integer part sc_int, and sc_int + 1 from word hi_from on (the last sc_fr / 2^LMS_SHIFT
  // of the window). The ERR DAC takes the accumulator's integer part, so the level that the
  // threshold tracked (the mean ERR code in force) is the accumulator's mean less half a code.
  localparam logic [AW-1:0] HALF = AW'(1 << (LMS_SHIFT - 1));
  logic [AW-1:0] thr_lvl;
  logic [AW+2:0] thr_q;
  logic [5:0]    sc_int;
  logic [LMS_SHIFT-1:0] sc_fr;
  logic [15:0]   hi_from;
  assign thr_lvl  = (thr0 > HALF) ? thr0 - HALF : '0;
  assign thr_q    = (AW+3)'(thr_lvl) * (AW+3)'(SCORE_QUARTERS);   // SCORE_QUARTERS <= 4: fits
  assign sc_int   = thr_q[AW+1 -: 6];                 // / 4, integer part (at most 63)
  assign sc_fr    = thr_q[LMS_SHIFT+1 : 2];           // / 4, fraction (rounded down)
  assign hi_from  = 16'(SCORE_WORDS) - 16'(sc_fr) * FRAC_W;
  logic unused_thr_q;
  assign unused_thr_q = ^{thr_q[AW+2], thr_q[1:0]};

  // pick pass: limit max(min + TOL, min(ref + ref >> SCORE_REF_SHIFT, min + (max - min) / 2)), ref =
  // the start code's score; run length from its start to idx
  logic [9:0]  sc_i, sc_ref;
  logic [10:0] lim_ref, lim_mid, lim_lo, lim_tol, lim;
  logic        in_run;
  logic [5:0]  cs;
  logic [6:0]  cl;
  always_comb begin
    sc_i    = scores[idx[5:0]];
    sc_ref  = scores[LAT_START];
    lim_ref = {1'b0, sc_ref} + ({1'b0, sc_ref} >> SCORE_REF_SHIFT);
    lim_mid = {1'b0, min_score} + (({1'b0, max_score} - {1'b0, min_score}) >> 1);   // max >= min after a scan
    lim_lo  = (lim_ref < lim_mid) ? lim_ref : lim_mid;
    lim_tol = {1'b0, min_score} + TOL;
    lim     = (lim_lo > lim_tol) ? lim_lo : lim_tol;
    in_run  = ({1'b0, sc_i} <= lim);
    cs      = cur_open ? cur_start : idx[5:0];
    cl      = {1'b0, idx[5:0]} - {1'b0, cs} + 7'd1;
  end

  logic [6:0] run_end;
  assign run_end   = {1'b0, best_start} + best_len - 7'd1;
  assign run_lo    = best_start;
  assign run_hi    = run_end[5:0];
  assign score_val = scores[score_sel];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 64; i++) scores[i] <= '0;
    end else if (run && ph == T_SCORE && wcnt == SCORE_N) begin
      scores[code] <= sc;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ph         <= T_IDLE;
      wcnt       <= '0;
      tap_acc    <= {TAP_RESET, {LMS_SHIFT{1'b0}}};
      thr_acc    <= {THR_START, {LMS_SHIFT{1'b0}}};
      tap0       <= {TAP_RESET, {LMS_SHIFT{1'b0}}};
      thr0       <= {THR_START, {LMS_SHIFT{1'b0}}};
      tap_sum    <= '0;
      thr_sum    <= '0;
      d31        <= 1'b0;
      first      <= 1'b0;
      half_q     <= 1'b0;
      code       <= '0;
      lat        <= LAT_RESET;
      err        <= '0;
      thr        <= '0;
      hits       <= '0;
      idx        <= '0;
      cur_start  <= '0;
      cur_open   <= 1'b0;
      gap        <= '0;
      best_start <= '0;
      best_len   <= 7'd1;
      min_score  <= '1;
      max_score  <= '0;
      done       <= 1'b0;
      f_tap_end  <= 1'b0;
      f_lat_end  <= 1'b0;
    end else begin
      done      <= 1'b0;
      f_tap_end <= 1'b0;
      f_lat_end <= 1'b0;
      if (run) d31 <= din[31];
      if (start) begin
        wcnt      <= '0;
        tap_acc   <= '0;
        thr_acc   <= {THR_START, {LMS_SHIFT{1'b0}}};
        err       <= THR_START;
        half_q    <= half;
        first     <= 1'b1;
        min_score <= '1;
        max_score <= '0;
        if (half) begin
          ph <= T_FSET;
        end else begin
          ph   <= T_SET;
          code <= '0;
          lat  <= LAT_START;
        end
      end else if (run && ph != T_IDLE) begin
        wcnt <= wcnt + 16'd1;
        unique case (ph)
          T_SET: if (wcnt == SETTLE_N) begin
            ph   <= T_LMS;
            wcnt <= '0;
          end
          T_LMS: begin
            tap_acc <= tap_nxt;
            thr_acc <= thr_nxt;
            err     <= thr_nxt[AW-1 -: 6];
            tap_sum <= mean_win ? tap_sum_nxt : '0;
            thr_sum <= mean_win ? thr_sum_nxt : '0;
            if (last_lms) begin
              tap_acc <= tap_mean;       // frozen at the mean of the last window
              thr_acc <= thr_mean;
              ph      <= T_SSET;
              wcnt    <= '0;
              if (first) begin           // the start point of every scan code and of the final LMS
                tap0  <= tap_mean;
                thr0  <= thr_mean;
                first <= 1'b0;
                code  <= '0;
                lat   <= '0;
              end
            end
          end
          T_SSET: begin
            err <= sc_int;
            if (wcnt == SETTLE_N) begin
              ph   <= T_SCORE;
              wcnt <= '0;
              hits <= '0;
            end
          end
          T_SCORE: begin
            hits <= hits_tot;
            err  <= (wcnt + 16'd1 >= hi_from) ? sc_int + 6'd1 : sc_int;
            if (wcnt == SCORE_N) begin
              wcnt    <= '0;
              tap_acc <= tap0;           // the next code starts from the same tap and threshold
              thr_acc <= thr0;
              if (sc < min_score) min_score <= sc;
              if (sc > max_score) max_score <= sc;
              err <= thr0[AW-1 -: 6];
              if (code == 6'd63) begin
                ph        <= T_PICK;
                idx       <= '0;
                cur_open  <= 1'b0;
                cur_start <= '0;
                gap       <= '0;
                best_len  <= '0;
                best_start <= '0;
              end else begin
                code <= code + 6'd1;
                lat  <= code + 6'd1;
                ph   <= (LMS_STEP_WORDS > 0) ? T_SET : T_SSET;
              end
            end
          end
          T_PICK: begin
            if (idx == 7'd64) begin
              lat       <= best_start + 6'((best_len - 7'd1) >> 1);
              f_lat_end <= (best_start == 6'd0) || (run_end == 7'd63);
              tap_acc   <= tap0;         // the final LMS starts from the same tap and threshold
              thr_acc   <= thr0;
              ph        <= T_FSET;
              wcnt      <= '0;
            end else begin
              idx <= idx + 7'd1;
              if (in_run) begin
                cur_open  <= 1'b1;
                cur_start <= cs;
                gap       <= '0;
                if (cl > best_len) begin
                  best_start <= cs;
                  best_len   <= cl;
                end
              end else if (cur_open) begin
                if (gap == GAP_N) cur_open <= 1'b0;   // more than SCORE_GAP codes above the limit
                else              gap      <= gap + 4'd1;
              end
            end
          end
          T_FSET: if (wcnt == SETTLE_N) begin
            ph   <= T_FIN;
            wcnt <= '0;
          end
          T_FIN, T_LVL: begin
            tap_acc <= tap_nxt;
            thr_acc <= thr_nxt;
            err     <= thr_nxt[AW-1 -: 6];
            tap_sum <= mean_win ? tap_sum_nxt : '0;
            thr_sum <= mean_win ? thr_sum_nxt : '0;
            if (last_lms) begin
              tap_acc <= tap_mean;       // trained: the means of the last window
              thr_acc <= thr_mean;
              err     <= thr_mean[AW-1 -: 6];
              wcnt    <= '0;
              if (ph == T_FIN && !half_q) begin
                ph <= T_LVL;             // then the ones' level, the tap held
              end else begin
                ph        <= T_IDLE;
                done      <= 1'b1;
                thr       <= thr_mean[AW-1 -: 6];
                f_tap_end <= (!half_q && (tap_acc[AW-1 -: 6] == 6'd0 || tap_acc[AW-1 -: 6] == 6'd63))
                             || thr_mean[AW-1 -: 6] == 6'd0 || thr_mean[AW-1 -: 6] == 6'd63;
              end
            end
          end
          default: ph <= T_IDLE;
        endcase
      end
    end
  end
endmodule
