module regs (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        request,
  input  logic        write,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,

  output logic [1:0]  mode,
  output logic [4:0]  deemph,
  output logic        override_up,
  output logic [5:0]  override_up_code,
  output logic        override_down,
  output logic [5:0]  override_down_code,
  output logic        recalibrate,

  input  logic [2:0]  state,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        wake_timeout,
  input  logic        fifo_error,
  input  logic        background_fail,
  input  logic        clock_lost,
  input  logic        clock_timeout,
  input  logic [5:0]  code_up,
  input  logic [5:0]  code_down
);

  localparam logic [3:0] MODE          = 4'h0;
  localparam logic [3:0] DEEMPH        = 4'h1;
  localparam logic [3:0] OVERRIDE_UP   = 4'h2;
  localparam logic [3:0] OVERRIDE_DOWN = 4'h3;
  localparam logic [3:0] CONTROL       = 4'h4;
  localparam logic [3:0] STATUS        = 4'h5;
  localparam logic [3:0] CODES         = 4'h6;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode               <= '0;
      deemph             <= '0;
      override_up        <= 1'b0;
      override_up_code   <= 6'd32;
      override_down      <= 1'b0;
      override_down_code <= 6'd32;
      recalibrate        <= 1'b0;
    end else begin
      recalibrate <= request && write && address == CONTROL && write_data[0];
      if (request && write) begin
        case (address)
          MODE:          mode <= write_data[1:0];
          DEEMPH:        deemph <= write_data[4:0];
          OVERRIDE_UP:   {override_up, override_up_code} <= write_data[6:0];
          OVERRIDE_DOWN: {override_down, override_down_code} <= write_data[6:0];
          default:       ;
        endcase
      end
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) read_data <= '0;
    else if (request && !write) begin
      case (address)
        MODE:          read_data <= {14'd0, mode};
        DEEMPH:        read_data <= {11'd0, deemph};
        OVERRIDE_UP:   read_data <= {9'd0, override_up, override_up_code};
        OVERRIDE_DOWN: read_data <= {9'd0, override_down, override_down_code};
        STATUS:        read_data <= {5'd0, clock_timeout, clock_lost, background_fail, fifo_error, wake_timeout, cal_fail, cal_done, 1'b0, state};
        CODES:         read_data <= {2'd0, code_down, 2'd0, code_up};
        default:       read_data <= '0;
      endcase
    end

endmodule
