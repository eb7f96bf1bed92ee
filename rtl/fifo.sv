module fifo (
  input  logic        clk_word,
  input  logic        rst_word_n,
  input  logic        hold,
  input  logic [31:0] write_data,
  output logic        read_released,
  output logic        reading,

  input  logic        clk_par,
  input  logic        rst_n,
  input  logic        read,
  output logic        ready,
  output logic [31:0] read_data,
  output logic        read_reset_n,
  output logic        error
);

  logic [3:0][31:0] memory;
  logic [2:0]  write_pointer, write_gray;
  logic [2:0]  read_pointer;
  logic [2:0]  write_gray_first, write_gray_seen;
  logic        released_first, started, started_first;
  logic        reset_first;

  function automatic logic [2:0] to_gray(input logic [2:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [2:0] from_gray(input logic [2:0] value);
    return {value[2], value[2] ^ value[1], value[2] ^ value[1] ^ value[0]};
  endfunction

  // write side, cleared while held; it never waits for room, because with clk_par at exactly twice
  // clk_word the occupancy stays at two or three, and a level taken from the synchronised read pointer
  // would read up to three words high
  logic write_enable;

  cdc_flop released_sync1 (
    .clk(clk_word), .rst_n(rst_word_n), .clear(hold), .enable(1'b1), .d(read_reset_n), .q(released_first));
  cdc_flop released_sync2 (
    .clk(clk_word), .rst_n(rst_word_n), .clear(hold), .enable(1'b1), .d(released_first), .q(read_released));
  cdc_flop reading_sync1 (
    .clk(clk_word), .rst_n(rst_word_n), .clear(hold), .enable(1'b1), .d(started), .q(started_first));
  cdc_flop reading_sync2 (
    .clk(clk_word), .rst_n(rst_word_n), .clear(hold), .enable(1'b1), .d(started_first), .q(reading));

  assign write_enable = read_released && !hold;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      write_pointer <= '0;
      write_gray    <= '0;
    end else if (hold) begin
      write_pointer <= '0;
      write_gray    <= '0;
    end else if (write_enable) begin
      write_pointer <= write_pointer + 3'd1;
      write_gray    <= to_gray(write_pointer + 3'd1);
    end

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) memory <= '0;
    else if (write_enable) memory[write_pointer[1:0]] <= write_data;

  // read side, reset asynchronously because clk_par stops in idle
  logic read_side_n;

  assign read_side_n = rst_n && !hold;

  always_ff @(posedge clk_par or negedge read_side_n)
    if (!read_side_n) begin
      reset_first  <= 1'b0;
      read_reset_n <= 1'b0;
    end else begin
      reset_first  <= 1'b1;
      read_reset_n <= reset_first;
    end

  logic [2:0] read_level;

  cdc_flop #(.WIDTH(3)) write_gray_sync1 (
    .clk(clk_par), .rst_n(read_reset_n), .clear(1'b0), .enable(1'b1), .d(write_gray), .q(write_gray_first));
  cdc_flop #(.WIDTH(3)) write_gray_sync2 (
    .clk(clk_par), .rst_n(read_reset_n), .clear(1'b0), .enable(1'b1), .d(write_gray_first), .q(write_gray_seen));

  assign read_level = from_gray(write_gray_seen) - read_pointer;
  assign ready      = started || read_level >= 3'd2;
  assign read_data  = memory[read_pointer[1:0]];

  always_ff @(posedge clk_par or negedge read_reset_n)
    if (!read_reset_n) begin
      read_pointer <= '0;
      started      <= 1'b0;
    end else if (read) begin
      read_pointer <= read_pointer + 3'd1;
      started      <= 1'b1;
    end

  // the synchronised write pointer is never ahead, so a level of zero at a read or above four is real
  always_ff @(posedge clk_par or negedge rst_n)
    if (!rst_n) error <= 1'b0;
    else if (read && read_level == 3'd0 || read_level > 3'd4) error <= 1'b1;

endmodule
