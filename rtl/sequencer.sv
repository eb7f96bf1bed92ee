module sequencer #(
  parameter int BIAS_WAIT = 256,
  parameter int STEP_TIMEOUT = 255,
  parameter int WAKE_TIMEOUT = 63,
  parameter int CLOCK_TIMEOUT = 786432,
  parameter int LOST_CLOCKS = 4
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
  input  logic       par_beat,
  input  logic       reading,
  input  logic       codes_pending,

  output logic       ck_en,
  output logic       drv_en,
  output logic       fifo_hold,
  output logic [2:0] state,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       wake_timeout,
  output logic       clock_lost,
  output logic       clock_timeout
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

  state_t      current, next;
  logic [19:0] timer;
  logic        timer_clear, timed_out, clock_waited;
  logic        fifo_released, recovering;
  logic [1:0]  par_first, par_seen;
  logic        running_seen, beat_seen;

  // clk_par's wake count and the clock detector's beat share one synchroniser pair, so that the
  // crossing keeps the instance name that the flow's constraints list
  cdc_flop #(.WIDTH(2)) running_sync1 (
    .clk(clk), .rst_n(rst_n), .clear(!ck_en), .enable(1'b1), .d({par_beat, par_running}), .q(par_first));
  cdc_flop #(.WIDTH(2)) running_sync2 (
    .clk(clk), .rst_n(rst_n), .clear(!ck_en), .enable(1'b1), .d(par_first), .q(par_seen));

  assign {beat_seen, running_seen} = par_seen;
  assign state = current;

  // clock detector, disarmed from idle entry until wake's count so that a gated clk_par never reads as lost
  logic       armed, beat_last, clock_running, lost;
  logic [2:0] quiet;
  logic [1:0] beats;

  assign armed         = current == BIAS || current == DATA || (current == WAKE && fifo_released);
  assign clock_running = beats == 2'd3;
  assign lost          = armed && quiet == 3'(LOST_CLOCKS);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      beat_last <= 1'b0;
      quiet     <= '0;
      beats     <= '0;
    end else begin
      beat_last <= beat_seen;
      if (!armed) begin
        quiet <= '0;
        beats <= '0;
      end else if (beat_seen != beat_last) begin
        quiet <= '0;
        if (!clock_running) beats <= beats + 2'd1;
      end else if (quiet != 3'(LOST_CLOCKS)) begin
        quiet <= quiet + 3'd1;
      end
    end

  // state
  always_comb begin
    case (current)
      BIAS:     timed_out = timer == 20'(CLOCK_TIMEOUT - 1);
      CAL_UP,
      CAL_DOWN: timed_out = timer == 20'(STEP_TIMEOUT);
      WAKE:     timed_out = timer == (recovering ? 20'(CLOCK_TIMEOUT - 1) : 20'(WAKE_TIMEOUT));
      default:  timed_out = 1'b0;
    endcase
  end

  assign clock_waited = timer >= 20'(BIAS_WAIT - 1);

  always_comb begin
    next = current;
    case (current)
      RESET:    next = BIAS;
      BIAS:     if (clock_running && clock_waited) next = CAL_UP;
                else if (timed_out) next = FAIL;
      CAL_UP:   if (step_done && !step_failed) next = CAL_DOWN;
                else if (step_done || timed_out) next = FAIL;
      CAL_DOWN: if (step_done && !step_failed && mode_clocks) next = WAKE;
                else if (step_done && !step_failed) next = IDLE;
                else if (step_done || timed_out) next = FAIL;
      DATA:     if (!mode_clocks || lost) next = IDLE;
      IDLE:     if (mode_clocks && timer >= 20'd2) next = WAKE;
      WAKE:     if (!mode_clocks || lost) next = IDLE;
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
      recovering    <= 1'b0;
      start_up      <= 1'b0;
      start_down    <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      wake_timeout  <= 1'b0;
      clock_lost    <= 1'b0;
      clock_timeout <= 1'b0;
    end else begin
      current    <= next;
      timer      <= timer_clear ? '0 : timer + 20'd1;
      start_up   <= current == BIAS && next == CAL_UP;
      start_down <= current == CAL_UP && next == CAL_DOWN;

      // the fifo is released once clk_par has run for two edges
      if (next != WAKE) fifo_released <= 1'b0;
      else if (running_seen) fifo_released <= 1'b1;

      // a lost clock takes the idle path and then waits in wake for as long as bring-up would
      if (lost && next == IDLE) recovering <= 1'b1;
      else if (next == DATA || next == RESET || next == FAIL) recovering <= 1'b0;

      if (next == RESET) begin
        cal_done      <= 1'b0;
        cal_fail      <= 1'b0;
        wake_timeout  <= 1'b0;
        clock_lost    <= 1'b0;
        clock_timeout <= 1'b0;
      end
      if (current == CAL_DOWN && next != CAL_DOWN && next != FAIL && next != RESET) cal_done <= 1'b1;
      if ((current == CAL_UP || current == CAL_DOWN) && next == FAIL) cal_fail <= 1'b1;
      if (current == WAKE && next == FAIL && !recovering) wake_timeout <= 1'b1;
      if ((current == BIAS || (current == WAKE && recovering)) && next == FAIL) clock_timeout <= 1'b1;
      if (lost && next == IDLE) clock_lost <= 1'b1;
    end

  // outputs follow the next state so that each leaves a flop
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ck_en      <= 1'b0;
      drv_en     <= 1'b0;
      fifo_hold  <= 1'b1;
      background <= 1'b0;
    end else begin
      ck_en      <= next == BIAS || next == WAKE || next == DATA;
      drv_en     <= next == DATA && mode_driver;
      fifo_hold  <= !(next == DATA || (next == WAKE && (fifo_released || running_seen)));
      background <= next == DATA;
    end

endmodule
