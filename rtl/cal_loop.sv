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
  output logic       step_failed,
  output logic       background_fail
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

  // bracket checks, one after every round of the four tests
  logic       bracket_turn;
  logic [1:0] bracket;
  logic       bracket_answer;

  // last codes at which a code and the next one gave different answers
  logic [5:0] good_up, good_down;
  logic       low_answer;
  logic [5:0] low_code;

  logic [5:0] trial;
  logic       go_higher;
  logic       at_limit;
  logic       want;
  logic       tracking;
  logic       pushes;
  logic       at_rail;

  cdc_flop cmp_sync1 (
    .clk(clk), .rst_n(rst_n), .clear(1'b0), .enable(1'b1), .d(cmp_out), .q(cmp_first));
  cdc_flop cmp_sync2 (
    .clk(clk), .rst_n(rst_n), .clear(1'b0), .enable(1'b1), .d(cmp_first), .q(cmp_seen));

  assign tracking = calibrated && background && !background_fail;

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
      2'd0: begin
        pushes  = !go_higher;
        at_rail = code_up == '0;
      end
      2'd1: begin
        pushes  = go_higher;
        at_rail = code_up == TOP_CODE;
      end
      2'd2: begin
        pushes  = !go_higher;
        at_rail = code_down == '0;
      end
      default: begin
        pushes  = go_higher;
        at_rail = code_down == TOP_CODE;
      end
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
          if (bracket_turn) begin
            rep_pu  <= bracket == 2'd0 ? '0 : bracket == 2'd1 ? TOP_CODE : code_up;
            rep_pd  <= bracket == 2'd2 ? '0 : bracket == 2'd3 ? TOP_CODE : code_down;
            cmp_sel <= bracket[1];
          end else begin
            rep_pu  <= test == 2'd1 && code_up != TOP_CODE ? code_up + 6'd1 : code_up;
            rep_pd  <= test == 2'd3 && code_down != TOP_CODE ? code_down + 6'd1 : code_down;
            cmp_sel <= test[1];
          end
        end
      endcase
    end

  // search and tracking
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      job             <= STOPPED;
      code            <= '0;
      bit_index       <= 3'd5;
      final_compare   <= 1'b0;
      found_up        <= MID_CODE;
      calibrated      <= 1'b0;
      code_up         <= MID_CODE;
      code_down       <= MID_CODE;
      step_done       <= 1'b0;
      step_failed     <= 1'b0;
      test            <= '0;
      agree           <= '0;
      bracket_turn    <= 1'b0;
      bracket         <= '0;
      bracket_answer  <= 1'b0;
      good_up         <= MID_CODE;
      good_down       <= MID_CODE;
      low_answer      <= 1'b0;
      low_code        <= '0;
      background_fail <= 1'b0;
    end else begin
      step_done   <= 1'b0;
      step_failed <= 1'b0;

      if (start_up || start_down) begin
        if (start_up) job <= SEARCH_UP;
        else job <= SEARCH_DOWN;
        code          <= '0;
        bit_index     <= 3'd5;
        final_compare <= 1'b0;
        if (start_up) begin
          calibrated      <= 1'b0;
          background_fail <= 1'b0;
        end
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
            code_up      <= found_up;
            code_down    <= code;
            good_up      <= found_up;
            good_down    <= code;
            calibrated   <= 1'b1;
            job          <= TRACK;
            test         <= '0;
            agree        <= '0;
            bracket_turn <= 1'b0;
            bracket      <= '0;
          end
        end
      end else if (background_fail) begin
        agree        <= '0;
        bracket_turn <= 1'b0;
        bracket      <= '0;

        // walk back to the good codes one step a slot, only in data mode so that idle holds every code
        if (background && tick == 4'd15) begin
          if (code_up < good_up) code_up <= code_up + 6'd1;
          else if (code_up > good_up) code_up <= code_up - 6'd1;
          if (code_down < good_down) code_down <= code_down + 6'd1;
          else if (code_down > good_down) code_down <= code_down - 6'd1;
        end
      end else if (decide && tracking && job == TRACK && bracket_turn) begin
        // replica at code 0 and at code 63: the two answers must differ
        bracket_turn <= 1'b0;
        bracket      <= bracket + 2'd1;
        if (!bracket[0]) bracket_answer <= cmp_seen;
        else if (cmp_seen == bracket_answer) background_fail <= 1'b1;
      end else if (decide && tracking && job == TRACK) begin
        // agreements and the bracket phase are kept while tracking pauses, because data in bursts
        // between short idles would otherwise never collect four answers in a row
        test <= test + 2'd1;
        if (test == 2'd3) bracket_turn <= 1'b1;

        // answers of a code and the next one; a pull-down pair counts only on the good pull-up code
        if (!test[0]) begin
          low_answer <= go_higher;
          low_code   <= test[1] ? rep_pd : rep_pu;
        end else if (go_higher != low_answer) begin
          if (!test[1] && rep_pu == low_code + 6'd1) good_up <= low_code;
          if (test[1] && rep_pd == low_code + 6'd1 && rep_pu == good_up) good_down <= low_code;
        end

        // a code moves one step after four agreeing answers to the same test, and fails at a rail
        if (!pushes) begin
          agree[test] <= '0;
        end else if (agree[test] != 2'd3) begin
          agree[test] <= agree[test] + 2'd1;
        end else if (at_rail) begin
          background_fail <= 1'b1;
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
