// Register block of lane_ctrl on CLKW.
`include "lane_ctrl_defaults.svh"
module lane_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  // status in
  input  logic [3:0]  state,
  input  logic        mission,
  input  logic        trained,
  input  logic        idle_s,
  input  logic        trims_ok,
  input  logic [55:0] trims,
  input  logic [2:0]  ctle_code,
  input  logic [5:0]  tap_code,
  input  logic [5:0]  lat_code,
  input  logic [5:0]  err_code,
  input  logic [6:0]  ofs_code,
  input  logic [8:0]  flag_set,
  input  logic        chk_locked,
  input  logic [31:0] chk_err,
  input  logic [47:0] chk_bits,
  input  logic [7:0]  chk_locks,
  input  logic [7:0]  chk_drops,
  input  logic [9:0]  min_score,
  input  logic [5:0]  run_lo,
  input  logic [5:0]  run_hi,
  input  logic [9:0]  score_val,
  input  logic [5:0]  thr_trained,
  input  logic [6:0]  ofs_spread,
  input  logic [6:0]  ofs_z,
  input  logic [31:0] train_words,
  // controls out
  output logic        retrain,     // pulse
  output logic        tap_train,   // pulse
  output logic        half_speed,
  output logic        manual,
  output logic [2:0]  ctle10,
  output logic [2:0]  ctle5,
  output logic [5:0]  m_tap,
  output logic [5:0]  m_lat,
  output logic [5:0]  m_err,
  output logic [6:0]  m_ofs,
  output logic        prbs31,
  output logic        chk_en,
  output logic        gen_out,
  output logic        loopback,
  output logic        inject,      // pulse
  output logic        chk_clr,     // pulse
  output logic        chk_rearm,   // pulse
  output logic [5:0]  score_sel,
  output logic [8:0]  flags
);
`include "lane_ctrl_mission.svh"

  localparam logic [5:0] A_CTRL = 6'h00, A_STATUS = 6'h01, A_FLAGS = 6'h02, A_CTLE10 = 6'h03,
                         A_CTLE5 = 6'h04, A_TAP = 6'h05, A_LAT = 6'h06, A_ERR = 6'h07,
                         A_OFS = 6'h08, A_PRBS = 6'h09, A_CHK = 6'h0a, A_ERRL = 6'h0b,
                         A_ERRH = 6'h0c, A_BIT0 = 6'h0d, A_BIT1 = 6'h0e, A_BIT2 = 6'h0f,
                         A_LOCKS = 6'h10, A_SCORE = 6'h11, A_RUN = 6'h12, A_SSEL = 6'h13,
                         A_SVAL = 6'h14, A_THR = 6'h15, A_OFSQ = 6'h16, A_TWL = 6'h17,
                         A_TWH = 6'h18, A_TRIM01 = 6'h19, A_TRIM23 = 6'h1a, A_TRIM45 = 6'h1b,
                         A_TRIM67 = 6'h1c, A_ID = 6'h3f;
  localparam logic [15:0] ID_VALUE = 16'h1c01;

  logic        snap;
  logic        unused_wdata;
  assign unused_wdata = ^wdata[15:9];   // bits 15:9 are not used by any register
  logic [31:0] s_err;
  logic [47:0] s_bits;
  logic [7:0]  s_locks, s_drops;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      retrain    <= 1'b0;
      tap_train  <= 1'b0;
      half_speed <= 1'b0;
      manual     <= 1'b0;
      ctle10     <= CTLE_MISSION;
      ctle5      <= CTLE_HALF;
      m_tap      <= '0;
      m_lat      <= '0;
      m_err      <= '0;
      m_ofs      <= '0;
      prbs31     <= 1'b0;
      chk_en     <= 1'b1;
      gen_out    <= 1'b0;
      loopback   <= 1'b0;
      inject     <= 1'b0;
      chk_clr    <= 1'b0;
      chk_rearm  <= 1'b0;
      snap       <= 1'b0;
      score_sel  <= '0;
      flags      <= '0;
      s_err      <= '0;
      s_bits     <= '0;
      s_locks    <= '0;
      s_drops    <= '0;
    end else begin
      retrain   <= 1'b0;
      tap_train <= 1'b0;
      inject    <= 1'b0;
      chk_clr   <= 1'b0;
      chk_rearm <= 1'b0;
      snap      <= 1'b0;
      flags     <= flags | flag_set;
      if (snap) begin
        s_err   <= chk_err;
        s_bits  <= chk_bits;
        s_locks <= chk_locks;
        s_drops <= chk_drops;
      end
      if (we) begin
        unique case (addr)
          A_CTRL: begin
            retrain    <= wdata[0];
            half_speed <= wdata[1];
            manual     <= wdata[2];
            tap_train  <= wdata[3];
            if (wdata[2] && !manual) begin
              m_tap <= tap_code;
              m_lat <= lat_code;
              m_err <= err_code;
              m_ofs <= ofs_code;
            end
          end
          A_FLAGS:  flags  <= (flags & ~wdata[8:0]) | flag_set;
          A_CTLE10: ctle10 <= wdata[2:0];
          A_CTLE5:  ctle5  <= wdata[2:0];
          A_TAP:    if (manual) m_tap <= wdata[5:0];
          A_LAT:    if (manual) m_lat <= wdata[5:0];
          A_ERR:    if (manual) m_err <= wdata[5:0];
          A_OFS:    if (manual) m_ofs <= wdata[6:0];
          A_PRBS: begin
            prbs31    <= wdata[0];
            chk_en    <= wdata[1];
            gen_out   <= wdata[2];
            loopback  <= wdata[3];
            inject    <= wdata[4];
            chk_clr   <= wdata[5];
            snap      <= wdata[6];
            chk_rearm <= wdata[7];
          end
          A_SSEL:   score_sel <= wdata[5:0];
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    unique case (addr)
      A_CTRL:   rdata = {13'b0, manual, half_speed, 1'b0};
      A_STATUS: rdata = {3'b0, trims_ok, idle_s, ctle_code, half_speed, trained, chk_locked, mission,
                         state};
      A_FLAGS:  rdata = {7'b0, flags};
      A_CTLE10: rdata = {13'b0, ctle10};
      A_CTLE5:  rdata = {13'b0, ctle5};
      A_TAP:    rdata = {10'b0, tap_code};
      A_LAT:    rdata = {10'b0, lat_code};
      A_ERR:    rdata = {10'b0, err_code};
      A_OFS:    rdata = {9'b0, ofs_code};
      A_PRBS:   rdata = {12'b0, loopback, gen_out, chk_en, prbs31};
      A_CHK:    rdata = {15'b0, chk_locked};
      A_ERRL:   rdata = s_err[15:0];
      A_ERRH:   rdata = s_err[31:16];
      A_BIT0:   rdata = s_bits[15:0];
      A_BIT1:   rdata = s_bits[31:16];
      A_BIT2:   rdata = s_bits[47:32];
      A_LOCKS:  rdata = {s_drops, s_locks};
      A_SCORE:  rdata = {6'b0, min_score};
      A_RUN:    rdata = {2'b0, run_hi, 2'b0, run_lo};
      A_SSEL:   rdata = {10'b0, score_sel};
      A_SVAL:   rdata = {6'b0, score_val};
      A_THR:    rdata = {10'b0, thr_trained};
      A_OFSQ:   rdata = {1'b0, ofs_z, 1'b0, ofs_spread};
      A_TWL:    rdata = train_words[15:0];
      A_TWH:    rdata = train_words[31:16];
      A_TRIM01: rdata = {1'b0, trims[13:7], 1'b0, trims[6:0]};
      A_TRIM23: rdata = {1'b0, trims[27:21], 1'b0, trims[20:14]};
      A_TRIM45: rdata = {1'b0, trims[41:35], 1'b0, trims[34:28]};
      A_TRIM67: rdata = {1'b0, trims[55:49], 1'b0, trims[48:42]};
      A_ID:     rdata = ID_VALUE;
      default:  rdata = 16'b0;
    endcase
  end
endmodule
