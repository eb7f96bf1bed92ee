module code_hold (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [16:0] bundle,
  input  logic        load_done,
  output logic [16:0] held,
  output logic        load_toggle,
  output logic        pending
);

  localparam logic [16:0] CODES_AT_RESET = {5'd0, 6'd32, 6'd32};

  logic done_first, done_seen;

  cdc_flop done_sync1 (
    .clk(clk), .rst_n(rst_n), .clear(1'b0), .enable(1'b1), .d(load_done), .q(done_first));
  cdc_flop done_sync2 (
    .clk(clk), .rst_n(rst_n), .clear(1'b0), .enable(1'b1), .d(done_first), .q(done_seen));

  assign pending = load_toggle != done_seen || bundle != held;

  // held stays still from the toggle until clk_par has loaded it and answered
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      held        <= CODES_AT_RESET;
      load_toggle <= 1'b0;
    end else if (load_toggle == done_seen && bundle != held) begin
      held        <= bundle;
      load_toggle <= !load_toggle;
    end

endmodule
