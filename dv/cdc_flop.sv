`timescale 1ps / 1ps

// capture flop of a clock crossing: a bit that changes within tb.capture_window of the clock edge,
// previous or after it, resolves to its old or its new value at random. Flops on the same edge change
// after their clock-to-output time in silicon, so a change at the edge's own instant, or one made by
// another flop's late capture, is never taken early; otherwise the second flop of a synchroniser could
// pass the first one's capture at once, and one resolution could swallow a whole pulse.
module cdc_flop #(
  parameter int WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clear,
  input  logic             enable,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  longint           changed_at [0:WIDTH-1];
  logic [WIDTH-1:0] last_d, previous;
  longint           edge_at = -1000000;
  logic             loaded = 1'b0;

  initial for (int i = 0; i < WIDTH; i++) changed_at[i] = -1000000;

  always @(d) begin
    for (int i = 0; i < WIDTH; i++)
      if (d[i] !== last_d[i]) begin
        previous[i]     = last_d[i];
        changed_at[i] = $time;
        if (loaded && rst_n && $time > edge_at && $time - edge_at < tb.capture_window && tb.late_capture_at != $time)
          if (tb.resolve()) begin
            q[i] <= d[i];
            tb.late_capture_at = $time;
          end
      end
    last_d = d;
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      q      <= RESET_VALUE;
      loaded = 1'b0;
    end else if (clear) begin
      q      <= RESET_VALUE;
      loaded = 1'b0;
    end else if (enable) begin
      edge_at = $time;
      loaded  = 1'b1;
      for (int i = 0; i < WIDTH; i++)
        if ($time - changed_at[i] < tb.capture_window)
          q[i] <= tb.resolve() ? d[i] : previous[i];
        else
          q[i] <= d[i];
    end else begin
      loaded = 1'b0;
    end

endmodule
