module prbs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        long_pattern,
  output logic [31:0] word
);

  // PRBS7 is x^7 + x^6 + 1 and PRBS31 is x^31 + x^28 + 1; bit 0 of a state is the newest bit,
  // and word[31] is the first bit out
  logic [6:0]  state7;
  logic [30:0] state31;

  // the next 32 bits of each pattern, newest at bit 0, made in slices as wide as the shorter tap
  // allows and each on a net of its own, because a loop over single bits or a net that feeds itself
  // costs Icarus most of the logic bench's time
  logic [5:0]  bits7_a, bits7_b, bits7_c, bits7_d, bits7_e;
  logic [1:0]  bits7_f;
  logic [27:0] bits31_a;
  logic [3:0]  bits31_b;
  logic [31:0] word7, word31;

  assign bits7_a = state7[6:1] ^ state7[5:0];
  assign bits7_b = {state7[0], bits7_a[5:1]} ^ bits7_a;
  assign bits7_c = {bits7_a[0], bits7_b[5:1]} ^ bits7_b;
  assign bits7_d = {bits7_b[0], bits7_c[5:1]} ^ bits7_c;
  assign bits7_e = {bits7_c[0], bits7_d[5:1]} ^ bits7_d;
  assign bits7_f = {bits7_d[0], bits7_e[5]} ^ bits7_e[5:4];
  assign word7   = {bits7_a, bits7_b, bits7_c, bits7_d, bits7_e, bits7_f};

  assign bits31_a = state31[30:3] ^ state31[27:0];
  assign bits31_b = {state31[2:0], bits31_a[27]} ^ bits31_a[27:24];
  assign word31   = {bits31_a, bits31_b};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state7  <= '1;
      state31 <= '1;
      word    <= '0;
    end else begin
      state7  <= word7[6:0];
      state31 <= word31[30:0];
      word    <= long_pattern ? word31 : word7;
    end

endmodule
