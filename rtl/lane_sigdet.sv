// Signal detect (WAIT_SIGNAL) and live-signal check (SIG_CHECK) of lane_ctrl.
`include "lane_ctrl_defaults.svh"
module lane_sigdet #(
  parameter int SETTLE_WORDS      = `LC_SETTLE_WORDS,
  parameter int SD_WORDS          = `LC_SD_WORDS,
  parameter int SD_HITS           = `LC_SD_HITS,
  parameter int SD_COUNT          = `LC_SD_COUNT,
  parameter int SD_MARGIN         = `LC_SD_MARGIN,
  parameter int SD_MIN            = `LC_SD_MIN,
  parameter int SIG_TIMEOUT_WORDS = `LC_SIG_TIMEOUT_WORDS,
  parameter int SC_WINDOWS        = `LC_SC_WINDOWS
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       check,      // at start: a bounded check (lost after SC_WINDOWS windows)
  input  logic       run,
  input  logic [6:0] z,          // no-hit code of the last quiet check (64: none)
  input  logic [3:0] ein,
  output logic [5:0] err,
  output logic       done,       // one cycle: sustained live input
  output logic       lost,       // one cycle: check mode, no sustained live input in SC_WINDOWS windows
  output logic       f_timeout   // pulse, once per wait
);
  typedef enum logic [1:0] {S_IDLE, S_SET, S_CNT} phase_t;

  localparam logic [15:0] SETTLE_N = 16'(SETTLE_WORDS - 1);
  localparam logic [15:0] SD_N     = 16'(SD_WORDS - 1);
  localparam logic [15:0] TO_N     = 16'(SIG_TIMEOUT_WORDS - 1);
  localparam logic [10:0] HITS_MIN = 11'(SD_HITS);
  localparam logic [3:0]  COUNT_N  = 4'(SD_COUNT - 1);
  localparam logic [7:0]  MARGIN   = 8'(SD_MARGIN);
  localparam logic [7:0]  CODE_MIN = 8'(SD_MIN);
  localparam logic [4:0]  SC_N     = 5'(SC_WINDOWS - 1);

  phase_t      ph;
  logic [15:0] wcnt, tcnt;
  logic [10:0] hits, hits_tot;
  logic [3:0]  live_cnt;
  logic        to_done, chk;
  logic [4:0]  win_cnt;
  logic [2:0]  e_pc;
  logic [7:0]  sd_sum;
  logic [5:0]  sd_code;

  always_comb begin
    e_pc = '0;
    for (int k = 0; k < 4; k++) e_pc = e_pc + {2'b0, ein[k]};
    hits_tot = hits + {8'b0, e_pc};
    sd_sum   = {1'b0, z} + MARGIN;
    if (sd_sum < CODE_MIN)    sd_code = CODE_MIN[5:0];
    else if (sd_sum > 8'd63)  sd_code = 6'd63;
    else                      sd_code = sd_sum[5:0];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ph        <= S_IDLE;
      wcnt      <= '0;
      tcnt      <= '0;
      hits      <= '0;
      live_cnt  <= '0;
      to_done   <= 1'b0;
      chk       <= 1'b0;
      win_cnt   <= '0;
      err       <= '0;
      done      <= 1'b0;
      lost      <= 1'b0;
      f_timeout <= 1'b0;
    end else begin
      done      <= 1'b0;
      lost      <= 1'b0;
      f_timeout <= 1'b0;
      if (start) begin
        ph       <= S_SET;
        wcnt     <= '0;
        tcnt     <= '0;
        live_cnt <= '0;
        win_cnt  <= '0;
        chk      <= check;
        to_done  <= check;   // the check has no time-out flag: it ends by itself
        err      <= sd_code;
      end else if (run && ph != S_IDLE) begin
        wcnt <= wcnt + 16'd1;
        if (!to_done) begin
          tcnt <= tcnt + 16'd1;
          if (tcnt == TO_N) begin
            f_timeout <= 1'b1;
            to_done   <= 1'b1;
          end
        end
        unique case (ph)
          S_SET: if (wcnt == SETTLE_N) begin
            ph   <= S_CNT;
            wcnt <= '0;
            hits <= '0;
          end
          S_CNT: begin
            hits <= hits_tot;
            if (wcnt == SD_N) begin
              wcnt    <= '0;
              hits    <= '0;
              win_cnt <= win_cnt + 5'd1;
              if (hits_tot >= HITS_MIN && live_cnt == COUNT_N) begin
                done <= 1'b1;
                ph   <= S_IDLE;
              end else if (chk && win_cnt == SC_N) begin
                lost <= 1'b1;
                ph   <= S_IDLE;
              end else if (hits_tot >= HITS_MIN) begin
                live_cnt <= live_cnt + 4'd1;
              end else begin
                live_cnt <= '0;
              end
            end
          end
          default: ph <= S_IDLE;
        endcase
      end
    end
  end
endmodule
