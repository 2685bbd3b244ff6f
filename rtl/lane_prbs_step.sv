// Next 32 bits of PRBS7 or PRBS31 from the last 31 bits.
module lane_prbs_step (
  input  logic [30:0] hist,
  input  logic        mode31,
  output logic [31:0] nxt
);
  logic [62:0] s;
  always_comb begin
    s = {32'b0, hist};
    for (int j = 31; j < 63; j++)
      s[j] = mode31 ? (s[j-31] ^ s[j-28]) : (s[j-7] ^ s[j-6]);
    nxt = s[62:31];
  end
endmodule
