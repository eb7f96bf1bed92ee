module cal_loop #(
  parameter int BACKGROUND_SLOTS = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start_up,
  input  logic       start_down,
  input  logic       background,
  input  logic       cmp_out,

  output logic       rep_en,
  output logic       cmp_clk,
  output logic       cmp_sel,
  output logic [5:0] rep_pu,
  output logic [5:0] rep_pd,
  output logic [5:0] code_up,
  output logic [5:0] code_down,
  output logic       step_done,
  output logic       step_failed
);

  localparam logic [5:0] MID_CODE = 6'd32;
  localparam logic [5:0] TOP_CODE = 6'd63;

  typedef enum logic [1:0] {
    STOPPED     = 2'd0,
    SEARCH_UP   = 2'd1,
    SEARCH_DOWN = 2'd2,
    TRACK       = 2'd3
  } job_t;

  // slot of 16 word clocks: replicas on for ticks 0 to 7, one clk_word/8 period of the comparator clock
  // rising at tick 4, the synchronised decision taken at the end of tick 6, and codes changed only at
  // the start of a slot, while the replicas are off
  logic [3:0] tick, next_tick;
  logic       active, next_active;
  logic       cmp_first, cmp_seen;
  logic       decide;

  job_t      job;
  logic [5:0] code;
  logic [2:0] bit_index;
  logic       final_compare;
  logic [5:0] found_up;
  logic       calibrated;

  logic [1:0] test;
  logic [3:0][1:0] agree;
  logic [$clog2(BACKGROUND_SLOTS)-1:0] slot;

  logic [5:0] trial;
  logic       go_higher;
  logic       at_limit;
  logic       want;
  logic       tracking;
  logic       asks_move;

  cdc_flop cmp_sync1 (
    .clk(clk), .rst_n(rst_n), .clear(1'b0), .enable(1'b1), .d(cmp_out), .q(cmp_first));
  cdc_flop cmp_sync2 (
    .clk(clk), .rst_n(rst_n), .clear(1'b0), .enable(1'b1), .d(cmp_first), .q(cmp_seen));

  assign tracking = calibrated && background;

  // comparison of the next slot
  always_comb begin
    trial = final_compare ? code : code | 6'(1 << bit_index);
    want  = 1'b0;
    case (job)
      SEARCH_UP, SEARCH_DOWN: want = 1'b1;
      TRACK:                  want = tracking && slot == '0;
      default:                want = 1'b0;
    endcase
  end

  // a 1 from the comparator asks for a lower pull-up code and a higher pull-down code
  assign go_higher = cmp_sel ? cmp_seen : !cmp_seen;
  assign decide    = active && tick == 4'd6;
  assign at_limit  = (code == TOP_CODE && go_higher) || (code == '0 && !go_higher);

  // tests 0 and 2 ask whether a code is too high, tests 1 and 3 whether the code above it is still too low
  always_comb
    case (test)
      2'd0:    asks_move = !go_higher && code_up != '0;
      2'd1:    asks_move = go_higher && code_up != TOP_CODE;
      2'd2:    asks_move = !go_higher && code_down != '0;
      default: asks_move = go_higher && code_down != TOP_CODE;
    endcase

  assign next_tick   = tick + 4'd1;
  assign next_active = tick == 4'd15 ? want : active && !(job == TRACK && !tracking);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tick    <= '0;
      active  <= 1'b0;
      rep_en  <= 1'b0;
      cmp_clk <= 1'b0;
      slot    <= '0;
    end else begin
      tick    <= next_tick;
      active  <= next_active;
      rep_en  <= next_active && !next_tick[3];
      cmp_clk <= next_active && next_tick[3:2] == 2'b01;
      if (tick == 4'd15) slot <= slot == BACKGROUND_SLOTS - 1 ? '0 : slot + 1'b1;
    end

  // replica codes and select, set at the start of a slot
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rep_pu  <= MID_CODE;
      rep_pd  <= MID_CODE;
      cmp_sel <= 1'b0;
    end else if (tick == 4'd15 && want) begin
      case (job)
        SEARCH_UP: begin
          rep_pu  <= trial;
          cmp_sel <= 1'b0;
        end
        SEARCH_DOWN: begin
          rep_pu  <= found_up;
          rep_pd  <= trial;
          cmp_sel <= 1'b1;
        end
        default: begin
          rep_pu  <= test == 2'd1 && code_up != TOP_CODE ? code_up + 6'd1 : code_up;
          rep_pd  <= test == 2'd3 && code_down != TOP_CODE ? code_down + 6'd1 : code_down;
          cmp_sel <= test[1];
        end
      endcase
    end

  // search and tracking
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      job           <= STOPPED;
      code          <= '0;
      bit_index     <= 3'd5;
      final_compare <= 1'b0;
      found_up      <= MID_CODE;
      calibrated    <= 1'b0;
      code_up       <= MID_CODE;
      code_down     <= MID_CODE;
      step_done     <= 1'b0;
      step_failed   <= 1'b0;
      test          <= '0;
      agree         <= '0;
    end else begin
      step_done   <= 1'b0;
      step_failed <= 1'b0;

      if (start_up || start_down) begin
        if (start_up) job <= SEARCH_UP;
        else job <= SEARCH_DOWN;
        code          <= '0;
        bit_index     <= 3'd5;
        final_compare <= 1'b0;
        if (start_up) calibrated <= 1'b0;
      end else if (decide && (job == SEARCH_UP || job == SEARCH_DOWN)) begin
        if (!final_compare) begin
          if (go_higher) code <= trial;
          if (bit_index == 3'd0) final_compare <= 1'b1;
          else bit_index <= bit_index - 3'd1;
        end else begin
          // ended by one more comparison: a fail only at a limit that it still asks to pass
          step_done   <= 1'b1;
          step_failed <= at_limit;
          if (job == SEARCH_UP) begin
            found_up <= code;
            job      <= STOPPED;
          end else if (at_limit) begin
            job      <= STOPPED;
          end else begin
            code_up    <= found_up;
            code_down  <= code;
            calibrated <= 1'b1;
            job        <= TRACK;
            test       <= '0;
            agree      <= '0;
          end
        end
      end else if (job == TRACK && !tracking) begin
        agree <= '0;
      end else if (decide && job == TRACK) begin
        // a code moves one step after four agreeing answers to the same test
        test <= test + 2'd1;
        if (!asks_move) begin
          agree[test] <= '0;
        end else if (agree[test] != 2'd3) begin
          agree[test] <= agree[test] + 2'd1;
        end else begin
          case (test)
            2'd0:    code_up   <= code_up - 6'd1;
            2'd1:    code_up   <= code_up + 6'd1;
            2'd2:    code_down <= code_down - 6'd1;
            default: code_down <= code_down + 6'd1;
          endcase
          // the pull-down tests stack on the pull-up code, so a pull-up step restarts them too
          if (test[1]) begin
            agree[2] <= '0;
            agree[3] <= '0;
          end else begin
            agree <= '0;
          end
        end
      end
    end

endmodule
