// PRBS7 / PRBS31 checker, 32 received bits a CLKW word.
`include "lane_ctrl_defaults.svh"
module lane_prbs_chk #(
  parameter int CONFIRM_WORDS = `LC_CONFIRM_WORDS,
  parameter int DROP_ERRS     = `LC_DROP_ERRS
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,        // 0: hold everything (idle, wake)
  input  logic        mode31,
  input  logic        rearm,     // drop the lock and seed again
  input  logic        clr,       // clear the counters
  input  logic [31:0] din,
  output logic        locked,
  output logic [31:0] err_cnt,   // bit errors while locked (stops counting once bit 31 is set)
  output logic [47:0] bit_cnt,   // bits compared while locked (stops once bit 47 is set)
  output logic [7:0]  lock_cnt,  // locks (saturating)
  output logic [7:0]  drop_cnt,  // drops (saturating)
  output logic        drop_zero, // pulse: lock dropped on a zero run
  output logic        drop_err   // pulse: lock dropped on errors
);
  localparam logic [1:0] CONF_N = 2'(CONFIRM_WORDS - 1);
  localparam logic [6:0] DROP_N = 7'(DROP_ERRS);

  logic [30:0] hist;      // previous received bits: hist[30] latest
  logic [30:0] gen;       // local generator state while locked
  logic [62:0] r;         // {din, hist}: r[0] oldest, r[62] latest
  logic [31:0] ss_err;    // recurrence violations on the received bits
  logic [31:0] zwin;      // a window of too many zeros ends at this bit
  logic        seed_ok, clean, zero_viol;
  logic [31:0] pred, cmp, cmp_q;
  logic        cmp_v, zv_q, cnt_v;
  logic [5:0]  nerr_q;
  logic [5:0]  nerr, nerr_prev;
  logic [6:0]  nerr2;
  logic [1:0]  conf;
  logic        mode_q;

  assign r = {din, hist};

  always_comb begin
    for (int i = 0; i < 32; i++) begin
      ss_err[i] = mode31 ? (r[31+i] ^ r[i] ^ r[i+3]) : (r[31+i] ^ r[24+i] ^ r[25+i]);
      zwin[i]   = mode31 ? (r[i+1 +: 31] == 31'b0) : (r[i+25 +: 7] == 7'b0);
    end
  end
  assign zero_viol = |zwin;
  assign seed_ok   = mode31 ? (r[62:32] != 31'b0) : (r[62:56] != 7'b0);
  assign clean     = (ss_err == 32'b0) && !zero_viol && seed_ok;

  lane_prbs_step u_pred (.hist(gen), .mode31(mode31), .nxt(pred));
  assign cmp = pred ^ din;

  always_comb begin
    nerr = '0;
    for (int i = 0; i < 32; i++) nerr = nerr + {5'b0, cmp_q[i]};
  end
  assign nerr2 = {1'b0, nerr} + {1'b0, nerr_prev};

  logic kill;   // re-arm or a change of pattern: drop the lock and every word in flight
  assign kill = rearm || (mode31 != mode_q);


  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hist      <= '0;
      gen       <= '0;
      locked    <= 1'b0;
      conf      <= '0;
      cmp_q     <= '0;
      cmp_v     <= 1'b0;
      zv_q      <= 1'b0;
      cnt_v     <= 1'b0;
      nerr_q    <= '0;
      nerr_prev <= '0;
      err_cnt   <= '0;
      bit_cnt   <= '0;
      lock_cnt  <= '0;
      drop_cnt  <= '0;
      drop_zero <= 1'b0;
      drop_err  <= 1'b0;
      mode_q    <= 1'b0;
    end else begin
      drop_zero <= 1'b0;
      drop_err  <= 1'b0;
      if (clr) begin
        err_cnt  <= '0;
        bit_cnt  <= '0;
        lock_cnt <= '0;
        drop_cnt <= '0;
      end
      if (en) begin
        hist   <= din[31:1];
        mode_q <= mode31;
        // stage 3: count the word that stage 2 judged (one more word later: the adders are off
        // the popcount's path)
        cnt_v <= 1'b0;
        if (cnt_v && !clr) begin
          if (!err_cnt[31]) err_cnt <= err_cnt + {26'b0, nerr_q};   // stops at 2^31 or above
          if (!bit_cnt[47]) bit_cnt <= bit_cnt + 48'd32;            // stops at 2^47 or above
        end
        // stage 1: compare with the local generator
        cmp_v <= 1'b0;
        if (kill) begin
          locked    <= 1'b0;
          conf      <= '0;
          nerr_prev <= '0;
        end else if (!locked) begin
          if (clean) begin
            if (conf == CONF_N) begin
              locked    <= 1'b1;
              conf      <= '0;
              gen       <= din[31:1];
              nerr_prev <= '0;
              if (!clr && lock_cnt != 8'hff) lock_cnt <= lock_cnt + 8'd1;
            end else begin
              conf <= conf + 2'd1;
            end
          end else begin
            conf <= '0;
          end
        end else begin
          gen   <= pred[31:1];
          cmp_q <= cmp;
          cmp_v <= 1'b1;
          zv_q  <= zero_viol;
        end
        // stage 2: judge the word compared one word ago; drop the lock on a zero run or a slip
        if (cmp_v && locked && !kill) begin
          nerr_prev <= nerr;
          nerr_q    <= nerr;
          cnt_v     <= !clr;   // a word judged before a clear is not counted after it
          if (zv_q || nerr2 >= DROP_N) begin
            locked <= 1'b0;
            conf   <= '0;
            cmp_v  <= 1'b0;
            if (!clr && drop_cnt != 8'hff) drop_cnt <= drop_cnt + 8'd1;
            drop_zero <= zv_q;
            drop_err  <= !zv_q;
          end
        end
      end
    end
  end
endmodule
