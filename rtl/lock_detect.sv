// Lock detector over 64-cycle windows of the detector's sign. Lock asserts after two windows in a
// row whose sign sum stays small and in which the divider made exactly 64 edges, since a loop that
// beats at a few percent can still give a small sum. Once locked, a count other than 64 or a DAC
// code held at a rail for a whole window drops lock and reports a loss. Before lock, a code held at
// a rail for a window or four windows in a row with a count other than 64 also report a loss, so
// that a loop which cannot lock in this band goes back to band search rather than tracking on.
module lock_detect #(
  parameter int WIDTH = 10
) (
  input  logic             clk, rst_n,
  input  logic             enable,
  input  logic             early,
  input  logic [7:0]       code,
  input  logic [WIDTH-1:0] count,
  output logic             lock,
  output logic             loss
);

  // Once locked, the sign sum plays no part in loss of lock. The phase of a locked loop can sit
  // on one side for many windows while the count stays exact (the integral slewing through a
  // supply ramp or the tuning path's flicker noise), and a relock there would throw away a good
  // lock. A slip always shows in the count.
  localparam int Window          = 64;
  localparam int LockSumLimit    = 16;
  localparam int WindowsToLock   = 2;
  localparam int WindowsToGiveUp = 4;

  logic             early_held;
  logic [5:0]       timer;
  logic signed [7:0] sum, sum_total;
  logic [7:0]       magnitude;
  logic [WIDTH-1:0] start_count, edges;
  logic             railed, railed_total, at_rail;
  logic [1:0]       good_windows, miscounted_windows;
  logic             window_end, good, bad, miscounted, given_up;
  logic             locked;

  // cleared with enable at once, so lock never shows outside tracking
  assign lock = locked && enable;

  assign at_rail      = (code == 8'd0) || (code == 8'd255);
  assign sum_total    = sum + (early_held ? -8'sd1 : 8'sd1);
  assign railed_total = railed && at_rail;
  assign magnitude    = sum_total[7] ? 8'(-sum_total) : 8'(sum_total);
  assign edges        = count - start_count;
  assign window_end   = timer == 6'(Window - 1);

  assign good = magnitude <= 8'(LockSumLimit) && edges == WIDTH'(Window) && !railed_total;
  assign bad  = edges != WIDTH'(Window) || railed_total;

  assign miscounted = edges != WIDTH'(Window);
  assign given_up   = miscounted && miscounted_windows == 2'(WindowsToGiveUp - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      early_held <= 1'b0;
    else
      early_held <= early;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer              <= '0;
      sum                <= '0;
      railed             <= 1'b1;
      start_count        <= '0;
      good_windows       <= '0;
      miscounted_windows <= '0;
      locked             <= 1'b0;
      loss               <= 1'b0;
    end else if (!enable) begin
      timer              <= '0;
      sum                <= '0;
      railed             <= 1'b1;
      start_count        <= count;
      good_windows       <= '0;
      miscounted_windows <= '0;
      locked             <= 1'b0;
      loss               <= 1'b0;
    end else begin
      timer <= timer + 6'd1;
      loss  <= 1'b0;
      if (!window_end) begin
        sum    <= sum_total;
        railed <= railed_total;
      end else begin
        sum         <= '0;
        railed      <= 1'b1;
        start_count <= count;

        // count run before lock
        if (locked || !miscounted)
          miscounted_windows <= '0;
        else if (!given_up)
          miscounted_windows <= miscounted_windows + 2'd1;

        // lost lock, or given up waiting for it
        if ((locked && bad) || (!locked && (railed_total || given_up))) begin
          locked             <= 1'b0;
          loss               <= 1'b1;
          good_windows       <= '0;
          miscounted_windows <= '0;
        end else if (!locked) begin
          if (!good)
            good_windows <= '0;
          else if (good_windows == 2'(WindowsToLock - 1))
            locked <= 1'b1;
          else
            good_windows <= good_windows + 2'd1;
        end
      end
    end

endmodule
