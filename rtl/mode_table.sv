module mode_table (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  mode,
  input  logic [31:0] framer_word,
  input  logic [31:0] prbs_word,
  output logic        ck_en,
  output logic        drv_en,
  output logic        long_pattern,
  output logic [31:0] word
);

  localparam logic [1:0] DATA = 2'd0, PRBS7 = 2'd1, PRBS31 = 2'd2, IDLE = 2'd3;

  always_comb begin
    case (mode)
      DATA, PRBS7, PRBS31: {ck_en, drv_en} = 2'b11;
      default:             {ck_en, drv_en} = 2'b00;
    endcase
  end

  assign long_pattern = mode == PRBS31;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) word <= '0;
    else begin
      case (mode)
        DATA:          word <= framer_word;
        PRBS7, PRBS31: word <= prbs_word;
        default:       word <= word;
      endcase
    end

endmodule
