module romux_logic (
  input  logic        rst_n,

  input  logic        clk_word,
  input  logic [31:0] word,
  input  logic        reg_request,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,

  input  logic        clk_par,
  output logic [15:0] data,
  output logic [4:0]  dem,
  output logic [5:0]  pu,
  output logic [5:0]  pd,

  output logic        ck_en,
  output logic        drv_en,

  output logic        rep_en,
  output logic        cmp_clk,
  output logic        cmp_sel,
  output logic [5:0]  rep_pu,
  output logic [5:0]  rep_pd,
  input  logic        cmp_out
);

  // clk_word reset, released on its own clock
  logic reset_first, rst_word_n;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) {rst_word_n, reset_first} <= 2'b00;
    else {rst_word_n, reset_first} <= {reset_first, 1'b1};

  // registers and sequencer
  logic [1:0]  mode;
  logic [4:0]  deemph;
  logic        override_up, override_down, recalibrate;
  logic [5:0]  override_up_code, override_down_code;
  logic [2:0]  state;
  logic        cal_done, cal_fail, wake_timeout, fifo_error, clock_lost, clock_timeout;
  logic [5:0]  code_up, code_down;
  logic        mode_clocks, mode_driver, long_pattern;
  logic        start_up, start_down, step_done, step_failed, background, background_fail;
  logic        par_running, par_beat, reading, codes_pending, fifo_hold;

  regs registers (
    .clk(clk_word), .rst_n(rst_word_n),
    .request(reg_request), .write(reg_write), .address(reg_address),
    .write_data(reg_write_data), .read_data(reg_read_data),
    .mode, .deemph, .override_up, .override_up_code, .override_down, .override_down_code,
    .recalibrate, .state, .cal_done, .cal_fail, .wake_timeout, .fifo_error, .background_fail,
    .clock_lost, .clock_timeout,
    .code_up, .code_down);

  sequencer control (
    .clk(clk_word), .rst_n(rst_word_n), .recalibrate, .mode_clocks, .mode_driver,
    .start_up, .start_down, .step_done, .step_failed, .background,
    .par_running, .par_beat, .reading, .codes_pending,
    .ck_en, .drv_en, .fifo_hold, .state, .cal_done, .cal_fail, .wake_timeout, .clock_lost, .clock_timeout);

  cal_loop calibration (
    .clk(clk_word), .rst_n(rst_word_n), .start_up, .start_down, .background, .cmp_out,
    .rep_en, .cmp_clk, .cmp_sel, .rep_pu, .rep_pd, .code_up, .code_down, .step_done, .step_failed,
    .background_fail);

  // word source
  logic [31:0] prbs_word, write_data;

  prbs pattern (.clk(clk_word), .rst_n(rst_word_n), .long_pattern, .word(prbs_word));

  mode_table modes (
    .clk(clk_word), .rst_n(rst_word_n), .mode, .framer_word(word), .prbs_word,
    .ck_en(mode_clocks), .drv_en(mode_driver), .long_pattern, .word(write_data));

  // words into clk_par
  logic        read, ready, read_reset_n, read_released, read_error;
  logic        error_first, error_seen;
  logic [31:0] read_data;

  fifo words (
    .clk_word, .rst_word_n, .hold(fifo_hold), .write_data, .read_released, .reading,
    .clk_par, .rst_n, .read, .ready, .read_data, .read_reset_n, .error(read_error));

  cdc_flop error_sync1 (
    .clk(clk_word), .rst_n(rst_word_n), .clear(1'b0), .enable(1'b1), .d(read_error), .q(error_first));
  cdc_flop error_sync2 (
    .clk(clk_word), .rst_n(rst_word_n), .clear(1'b0), .enable(1'b1), .d(error_first), .q(error_seen));

  assign fifo_error = error_seen;

  // codes into clk_par as one bundle
  logic [16:0] bundle, bundle_held;
  logic        load_toggle, load_done;

  assign bundle = {deemph,
                   override_up ? override_up_code : code_up,
                   override_down ? override_down_code : code_down};

  code_hold codes (
    .clk(clk_word), .rst_n(rst_word_n), .bundle, .load_done, .held(bundle_held), .load_toggle,
    .pending(codes_pending));

  gearbox serial (
    .clk_par, .rst_n, .read_reset_n, .ready, .read_data, .read, .data,
    .bundle_held, .load_toggle, .load_done, .dem, .pu, .pd,
    .ck_en, .running(par_running), .beat(par_beat));

endmodule
