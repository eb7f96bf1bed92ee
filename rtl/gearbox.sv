module gearbox (
  input  logic        clk_par,
  input  logic        rst_n,
  input  logic        read_reset_n,
  input  logic        ready,
  input  logic [31:0] read_data,
  output logic        read,
  output logic [15:0] data,

  input  logic [16:0] bundle_held,
  input  logic        load_toggle,
  output logic        load_done,
  output logic [4:0]  dem,
  output logic [5:0]  pu,
  output logic [5:0]  pd,

  input  logic        ck_en,
  output logic        running,
  output logic        beat
);

  localparam logic [16:0] CODES_AT_RESET = {5'd0, 6'd32, 6'd32};

  // 32:16, word[31:16] first
  logic        second_half;
  logic [15:0] low_half;

  assign read = ready && !second_half;

  always_ff @(posedge clk_par or negedge read_reset_n)
    if (!read_reset_n) second_half <= 1'b0;
    else second_half <= read;

  always_ff @(posedge clk_par or negedge rst_n)
    if (!rst_n) begin
      data     <= '0;
      low_half <= '0;
    end else if (read) begin
      data     <= read_data[31:16];
      low_half <= read_data[15:0];
    end else if (second_half) begin
      data     <= low_half;
    end

  // code bundle, loaded only at a word boundary once the holding register has settled
  logic toggle_first, toggle_seen, load;

  cdc_flop toggle_sync1 (
    .clk(clk_par), .rst_n(rst_n), .clear(1'b0), .enable(1'b1), .d(load_toggle), .q(toggle_first));
  cdc_flop toggle_sync2 (
    .clk(clk_par), .rst_n(rst_n), .clear(1'b0), .enable(1'b1), .d(toggle_first), .q(toggle_seen));

  assign load = toggle_seen != load_done && !second_half;

  cdc_flop #(.WIDTH(17), .RESET_VALUE(CODES_AT_RESET)) code_register (
    .clk(clk_par), .rst_n(rst_n), .clear(1'b0), .enable(load), .d(bundle_held), .q({dem, pu, pd}));

  always_ff @(posedge clk_par or negedge rst_n)
    if (!rst_n) load_done <= 1'b0;
    else if (load) load_done <= toggle_seen;

  // two clk_par edges since ck_en rose; cleared while ck_en is low
  logic       count_n;
  logic [1:0] count;

  assign count_n = rst_n && ck_en;
  assign running = count[1];

  always_ff @(posedge clk_par or negedge count_n)
    if (!count_n) count <= '0;
    else if (!count[1]) count <= count + 2'd1;

  // free-running count for the clock detector. Its top bit changes every two word clocks, where
  // clk_par itself would read constant on clk_word.
  logic [2:0] beats;

  assign beat = beats[2];

  always_ff @(posedge clk_par or negedge rst_n)
    if (!rst_n) beats <= '0;
    else beats <= beats + 3'd1;

endmodule
