module sequencer #(
  parameter int BIAS_WAIT = 256,
  parameter int STEP_TIMEOUT = 255,
  parameter int WAKE_TIMEOUT = 63
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       recalibrate,
  input  logic       mode_clocks,
  input  logic       mode_driver,

  output logic       start_up,
  output logic       start_down,
  input  logic       step_done,
  input  logic       step_failed,
  output logic       background,

  input  logic       par_running,
  input  logic       reading,
  input  logic       codes_pending,

  output logic       ck_en,
  output logic       drv_en,
  output logic       fifo_hold,
  output logic [2:0] state,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       wake_timeout
);

  typedef enum logic [2:0] {
    RESET     = 3'd0,
    BIAS      = 3'd1,
    CAL_UP    = 3'd2,
    CAL_DOWN  = 3'd3,
    DATA      = 3'd4,
    IDLE      = 3'd5,
    WAKE      = 3'd6,
    FAIL      = 3'd7
  } state_t;

  state_t     current, next;
  logic [8:0] timer;
  logic       timer_clear, timed_out;
  logic       fifo_released;
  logic       running_first, running_seen;

  cdc_flop running_sync1 (
    .clk(clk), .rst_n(rst_n), .clear(!ck_en), .enable(1'b1), .d(par_running), .q(running_first));
  cdc_flop running_sync2 (
    .clk(clk), .rst_n(rst_n), .clear(!ck_en), .enable(1'b1), .d(running_first), .q(running_seen));

  assign state = current;

  always_comb begin
    case (current)
      BIAS:     timed_out = timer == 9'(BIAS_WAIT - 1);
      CAL_UP,
      CAL_DOWN: timed_out = timer == 9'(STEP_TIMEOUT);
      WAKE:     timed_out = timer == 9'(WAKE_TIMEOUT);
      default:  timed_out = 1'b0;
    endcase
  end

  always_comb begin
    next = current;
    case (current)
      RESET:    next = BIAS;
      BIAS:     if (timed_out) next = CAL_UP;
      CAL_UP:   if (step_done && !step_failed) next = CAL_DOWN;
                else if (step_done || timed_out) next = FAIL;
      CAL_DOWN: if (step_done && !step_failed && mode_clocks) next = WAKE;
                else if (step_done && !step_failed) next = IDLE;
                else if (step_done || timed_out) next = FAIL;
      DATA:     if (!mode_clocks) next = IDLE;
      IDLE:     if (mode_clocks) next = WAKE;
      WAKE:     if (!mode_clocks) next = IDLE;
                else if (fifo_released && reading && !codes_pending) next = DATA;
                else if (timed_out) next = FAIL;
      default:  next = current;
    endcase
    if (recalibrate) next = RESET;
  end

  assign timer_clear = next != current;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current       <= RESET;
      timer         <= '0;
      fifo_released <= 1'b0;
      start_up      <= 1'b0;
      start_down    <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      wake_timeout  <= 1'b0;
    end else begin
      current    <= next;
      timer      <= timer_clear ? '0 : timer + 9'd1;
      start_up   <= current == BIAS && next == CAL_UP;
      start_down <= current == CAL_UP && next == CAL_DOWN;

      // the fifo is released once clk_par has run for two edges
      if (next != WAKE) fifo_released <= 1'b0;
      else if (running_seen) fifo_released <= 1'b1;

      if (next == RESET) begin
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
        wake_timeout <= 1'b0;
      end
      if (current == CAL_DOWN && next != CAL_DOWN && next != FAIL && next != RESET) cal_done <= 1'b1;
      if ((current == CAL_UP || current == CAL_DOWN) && next == FAIL) cal_fail <= 1'b1;
      if (current == WAKE && next == FAIL) wake_timeout <= 1'b1;
    end

  // outputs follow the next state so that each leaves a flop
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ck_en      <= 1'b0;
      drv_en     <= 1'b0;
      fifo_hold  <= 1'b1;
      background <= 1'b0;
    end else begin
      ck_en      <= next == WAKE || next == DATA;
      drv_en     <= next == DATA && mode_driver;
      fifo_hold  <= !(next == DATA || (next == WAKE && (fifo_released || running_seen)));
      background <= next == DATA;
    end

endmodule
