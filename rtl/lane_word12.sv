// RTL 1:2: two 32-bit CLKW words into one 64-bit word on word_clk = CLKW/2.
module lane_word12 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] w,
  output logic        word_clk,
  output logic [63:0] data_out
);
  logic [31:0] first;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_clk <= 1'b0;
      first    <= '0;
      data_out <= '0;
    end else begin
      word_clk <= ~word_clk;
      if (!word_clk) first <= w;            // word_clk rises: first half of the next word
      else           data_out <= {w, first}; // word_clk falls: the word is complete, launched
    end
  end
endmodule
