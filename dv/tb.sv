`timescale 1ps / 1ps

module tb;

  // clocks: clk_word always runs, clk_par (exactly twice its rate) runs from wake_latency after ck_en rises
  // while the serial clock runs
  integer word_period    = 12860;
  integer wake_latency   = 4500;
  integer capture_window = 100;
  integer cdc_seed       = 1;
  integer random_captures = 0;
  longint late_capture_at = -1;
  logic   word_running   = 1'b1;
  logic   serial_running = 1'b1;

  logic        rst_n;
  logic        clk_word = 1'b0;
  logic        clk_par = 1'b0;
  logic [31:0] word = '0;
  logic        reg_request = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = '0;
  logic [15:0] reg_write_data = '0;
  logic        cmp_out = 1'b0;

  logic [15:0] reg_read_data, data;
  logic [4:0]  dem;
  logic [5:0]  pu, pd, rep_pu, rep_pd;
  logic        ck_en, drv_en, rep_en, cmp_clk, cmp_sel;

  romux_logic dut (.*);

  initial begin
    if ($value$plusargs("cdc_seed=%d", cdc_seed)) ;
  end

  always begin : word_clock
    #(word_period / 2);
    if (word_running) clk_word = !clk_word;
  end

  always begin : parallel_clock
    wait (ck_en === 1'b1 && serial_running === 1'b1);
    #(wake_latency);
    while (ck_en === 1'b1 && serial_running === 1'b1) begin
      clk_par = 1'b1;
      #(word_period / 4);
      clk_par = 1'b0;
      #(word_period / 4);
    end
  end

  // a capture of a bit that moved inside the window resolves either way
  function automatic logic resolve();
    random_captures = random_captures + 1;
    return $random(cdc_seed) & 1;
  endfunction

endmodule
