// Offset calibration (OFFSET_CAL) of lane_ctrl.
`include "lane_ctrl_defaults.svh"
module lane_ofscal #(
  parameter int         SETTLE_WORDS      = `LC_SETTLE_WORDS,
  parameter int         Q_WORDS           = `LC_Q_WORDS,
  parameter int         QUIET_SPREAD_MAX  = `LC_QUIET_SPREAD_MAX,
  parameter int         OFS_WORDS         = `LC_OFS_WORDS,
  parameter int         OFS_RAIL_WINDOWS  = `LC_OFS_RAIL_WINDOWS,
  parameter int         OFS_TIMEOUT_WORDS = `LC_OFS_TIMEOUT_WORDS,
  parameter int         LIVE_WAIT_WORDS   = `LC_LIVE_WAIT_WORDS,
  parameter logic [6:0] OFS_RESET         = `LC_OFS_RESET
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,       // one cycle: (re)start the calibration
  input  logic        run,         // the sequencer is in OFFSET_CAL; everything holds when low
  input  logic [31:0] din,
  input  logic [3:0]  ein,
  output logic [6:0]  ofs,         // OFS code (7 bits, 0..127), held outside the calibration
  output logic [5:0]  err,         // ERR code for the quiet-input check
  output logic        done,        // one cycle: the calibration ended
  output logic        f_end,       // pulse: time-out at an end of the trim range
  output logic        f_live,      // pulse: live input seen by the quiet-input check
  output logic        f_timeout,   // pulse: whole-calibration time-out
  output logic [6:0]  z_quiet,     // Z of the last check that found the input quiet (0 if none)
  output logic [6:0]  z_last,      // Z of the last quiet check (64: none)
  output logic [6:0]  spread_last  // Z - F of the last quiet check
);
  typedef enum logic [2:0] {P_IDLE, P_QSET, P_QCNT, P_TSET, P_TCNT, P_LWAIT} phase_t;

  localparam logic [15:0] SETTLE_N  = 16'(SETTLE_WORDS - 1);
  localparam logic [15:0] Q_N       = 16'(Q_WORDS - 1);
  localparam logic [15:0] OFS_N     = 16'(OFS_WORDS - 1);
  localparam logic [15:0] LWAIT_N   = 16'(LIVE_WAIT_WORDS - 1);
  localparam logic [15:0] TO_N      = 16'(OFS_TIMEOUT_WORDS - 1);
  localparam logic [10:0] Q_ALL     = 11'(4 * Q_WORDS);
  localparam logic [6:0]  SPREAD_MX = 7'(QUIET_SPREAD_MAX);
  localparam logic [2:0]  RAIL_N    = 3'(OFS_RAIL_WINDOWS - 1);
  localparam int          OW        = $clog2(32 * OFS_WORDS + 1);
  localparam logic [OW-1:0] HALF    = OW'(16 * OFS_WORDS);

  phase_t      ph;
  logic [15:0] wcnt, tcnt;
  logic [6:0]  code, f_code;
  logic        after;
  logic [10:0] hits;
  logic [OW-1:0] ones;
  logic [6:0]  ofs_start, prev_code;
  logic [OW-1:0] prev_mag;
  logic        have_dir, last_dir, rev_prev;
  logic [2:0]  rail_cnt;

  // per-word counts, registered (one word later; the settling words cover it)
  logic [2:0]  e_sum, e_pc;
  logic [5:0]  d_sum, d_pc;
  always_comb begin
    e_sum = '0;
    for (int k = 0; k < 4; k++) e_sum = e_sum + {2'b0, ein[k]};
    d_sum = '0;
    for (int i = 0; i < 32; i++) d_sum = d_sum + {5'b0, din[i]};
  end
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      e_pc <= '0;
      d_pc <= '0;
    end else if (run) begin
      e_pc <= e_sum;
      d_pc <= d_sum;
    end
  end

  // end of a quiet-check window
  logic [10:0] hits_tot;
  logic        q_all, q_zero, q_last, q_live;
  logic [6:0]  f_new, z_new, spread_new;
  always_comb begin
    hits_tot   = hits + {8'b0, e_pc};
    q_all      = (hits_tot == Q_ALL);
    q_zero     = (hits_tot == 11'd0);
    f_new      = (!q_all && f_code == 7'd64) ? code : f_code;
    q_last     = q_zero || (code == 7'd63);
    z_new      = q_zero ? code : 7'd64;
    spread_new = z_new - f_new;
    q_live     = spread_new > SPREAD_MX;
  end

  // end of a trim window
  logic [OW-1:0] ones_tot, mag;
  logic          up, eq, dir, rev, at_rail;
  always_comb begin
    ones_tot = ones + OW'(d_pc);
    up       = ones_tot > HALF;
    eq       = ones_tot == HALF;
    mag      = up ? (ones_tot - HALF) : (HALF - ones_tot);
    dir      = eq ? (have_dir ? !last_dir : 1'b1) : up;
    rev      = have_dir && (dir != last_dir);
    at_rail  = dir ? (ofs == 7'd127) : (ofs == 7'd0);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ph          <= P_IDLE;
      wcnt        <= '0;
      tcnt        <= '0;
      code        <= '0;
      f_code      <= 7'd64;
      after       <= 1'b0;
      hits        <= '0;
      ones        <= '0;
      ofs         <= OFS_RESET;
      err         <= '0;
      ofs_start   <= OFS_RESET;
      prev_code   <= OFS_RESET;
      prev_mag    <= '0;
      have_dir    <= 1'b0;
      last_dir    <= 1'b0;
      rev_prev    <= 1'b0;
      rail_cnt    <= '0;
      done        <= 1'b0;
      f_end       <= 1'b0;
      f_live      <= 1'b0;
      f_timeout   <= 1'b0;
      z_last      <= '0;
      z_quiet     <= '0;
      spread_last <= '0;
    end else begin
      done      <= 1'b0;
      f_end     <= 1'b0;
      f_live    <= 1'b0;
      f_timeout <= 1'b0;
      if (start) begin
        ph        <= P_QSET;
        wcnt      <= '0;
        tcnt      <= '0;
        code      <= '0;
        err       <= '0;
        f_code    <= 7'd64;
        after     <= 1'b0;
        hits      <= '0;
        ofs_start <= ofs;
        z_quiet   <= '0;
      end else if (run && ph != P_IDLE) begin
        tcnt <= tcnt + 16'd1;
        wcnt <= wcnt + 16'd1;
        if (tcnt == TO_N) begin
          f_timeout <= 1'b1;
          done      <= 1'b1;
          ph        <= P_IDLE;
        end else begin
          unique case (ph)
            P_QSET: if (wcnt == SETTLE_N) begin
              ph   <= P_QCNT;
              wcnt <= '0;
              hits <= '0;
            end
            P_QCNT: begin
              hits <= hits_tot;
              if (wcnt == Q_N) begin
                wcnt <= '0;
                hits <= '0;
                if (q_last) begin
                  z_last      <= z_new;
                  spread_last <= spread_new;
                  code        <= '0;
                  err         <= '0;
                  f_code      <= 7'd64;
                  if (q_live) begin
                    f_live <= 1'b1;
                    ofs    <= ofs_start;
                    after  <= 1'b0;
                    ph     <= P_LWAIT;
                  end else if (after) begin
                    z_quiet <= z_new;
                    done <= 1'b1;
                    ph   <= P_IDLE;
                  end else begin
                    z_quiet  <= z_new;
                    ph       <= P_TSET;
                    ones     <= '0;
                    have_dir <= 1'b0;
                    rev_prev <= 1'b0;
                    rail_cnt <= '0;
                    prev_code <= ofs;
                    prev_mag  <= '0;
                  end
                end else begin
                  f_code <= f_new;
                  code   <= code + 7'd1;
                  err    <= 6'(code + 7'd1);
                  ph     <= P_QSET;
                end
              end
            end
            P_TSET: if (wcnt == SETTLE_N) begin
              ph   <= P_TCNT;
              wcnt <= '0;
              ones <= '0;
            end
            P_TCNT: begin
              ones <= ones_tot;
              if (wcnt == OFS_N) begin
                wcnt     <= '0;
                ones     <= '0;
                last_dir <= dir;
                have_dir <= 1'b1;
                rev_prev <= rev;
                ph       <= P_TSET;
                if (rev && rev_prev) begin
                  // dithered over two windows: keep the code nearer balance, then check again
                  if (mag > prev_mag) ofs <= prev_code;
                  after <= 1'b1;
                  ph    <= P_QSET;
                end else if (at_rail) begin
                  rail_cnt <= rail_cnt + 3'd1;
                  if (rail_cnt == RAIL_N) begin
                    f_end <= 1'b1;
                    after <= 1'b1;
                    ph    <= P_QSET;
                  end
                end else begin
                  rail_cnt  <= '0;
                  prev_code <= ofs;
                  prev_mag  <= mag;
                  ofs       <= dir ? ofs + 7'd1 : ofs - 7'd1;
                end
              end
            end
            P_LWAIT: if (wcnt == LWAIT_N) begin
              ph   <= P_QSET;
              wcnt <= '0;
            end
            default: ph <= P_IDLE;
          endcase
        end
      end
    end
  end
endmodule
