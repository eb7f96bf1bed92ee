module prbs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        long_pattern,
  output logic [31:0] word
);

  // PRBS7 is x^7 + x^6 + 1 and PRBS31 is x^31 + x^28 + 1; bit 0 of a state is the newest bit,
  // and word[31] is the first bit out
  function automatic logic [38:0] advance7(input logic [6:0] state);
    logic [31:0] bits;
    for (int n = 31; n >= 0; n--) begin
      bits[n] = state[6] ^ state[5];
      state   = {state[5:0], bits[n]};
    end
    return {state, bits};
  endfunction

  function automatic logic [62:0] advance31(input logic [30:0] state);
    logic [31:0] bits;
    for (int n = 31; n >= 0; n--) begin
      bits[n] = state[30] ^ state[27];
      state   = {state[29:0], bits[n]};
    end
    return {state, bits};
  endfunction

  logic [6:0]  state7;
  logic [30:0] state31;
  logic [38:0] step7;
  logic [62:0] step31;

  assign step7  = advance7(state7);
  assign step31 = advance31(state31);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state7  <= '1;
      state31 <= '1;
      word    <= '0;
    end else begin
      state7  <= step7[38:32];
      state31 <= step31[62:32];
      word    <= long_pattern ? step31[31:0] : step7[31:0];
    end

endmodule
