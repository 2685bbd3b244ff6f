// PRBS7 / PRBS31 generator, 32 bits a CLKW word.
module lane_prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        mode31,
  input  logic        inject,
  output logic [31:0] word
);
  logic [30:0] st, st_ok;
  logic [31:0] nxt;
  logic        zero;

  assign zero  = mode31 ? (st == 31'b0) : (st[30:24] == 7'b0);
  assign st_ok = zero ? '1 : st;

  lane_prbs_step u_step (.hist(st_ok), .mode31(mode31), .nxt(nxt));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st   <= '1;
      word <= '0;
    end else begin
      st   <= nxt[31:1];
      word <= {nxt[31:1], nxt[0] ^ inject};
    end
  end
endmodule
