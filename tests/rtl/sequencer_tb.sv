// Unit checks of sequencer: bias start on the ring's counts, state order and timing, gear ladder,
// relock, loss, enable and manual band
`timescale 1ns/1ps

module sequencer_tb;

  `include "check.svh"

  logic clk = 1'b0;
  always #10 clk = ~clk;

  logic       rst_n = 1'b1;
  logic       enable = 1'b1, relock = 1'b0, manual_band = 1'b0;
  logic       search_done = 1'b0, lock = 1'b0, loss = 1'b0;
  logic [3:0] state, gear;
  logic       bias_en, search_start, integral_load, lock_enable, estimating, bias_timed_out;
  logic [9:0] count = '0;

  sequencer sequence_control (
    .clk, .rst_n, .enable, .relock, .manual_band, .search_done, .lock, .loss, .count,
    .state, .bias_timed_out, .bias_en, .search_start, .integral_load, .gear, .lock_enable, .estimating
  );

  // Ring count: window w of bias start (64 cycles, aligned with the sequencer's) gets
  // window_edges[w] edges, spread one or two a cycle from the window's start; past the table the
  // last entry holds. Outside bias start the ring runs at steady_edges a window.
  int window_edges [8];
  int windows_given = 0;
  int steady_edges = 51;
  int bias_cycles = 0;

  function automatic int edges_at(input int window, input int place);
    int total;
    total = window < windows_given ? window_edges[window] : windows_given > 0 ? window_edges[windows_given - 1] : steady_edges;
    return total / 64 + (place < total % 64 ? 1 : 0);
  endfunction

  always @(posedge clk)
    if (state == 4'd1) begin
      count <= count + 10'(edges_at((bias_cycles + 1) / 64, (bias_cycles + 1) % 64));
      bias_cycles <= bias_cycles + 1;
    end else begin
      count <= count + 10'(edges_at(1000, 0) > 0 ? 1 : 0);
      bias_cycles <= 0;
    end

  // one bias start from enable: its length in cycles, read once band search is entered
  task automatic bias_start_length(output int length);
    enable = 1'b0;
    repeat (2) @(negedge clk);
    enable = 1'b1;
    until_state(4'd1, length);
    until_state(4'd2, length);
  endtask

  // a band search that reports done a set number of cycles after its start, and starts again
  // on a new start, as band_search does
  int search_cycles = 100;
  int starts = 0;
  int remaining = 0;
  always @(posedge clk) begin
    search_done <= remaining == 1;
    if (search_start) begin
      starts++;
      remaining <= search_cycles;
    end else if (remaining > 0)
      remaining <= remaining - 1;
  end

  // cycles until the state reads a value, counted on falling edges
  task automatic until_state(input logic [3:0] wanted, output int cycles);
    cycles = 0;
    while (state != wanted && cycles < 2000) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  int cycles, wrong;
  int gear_cycles [16];
  int length;

  initial begin
    #35 rst_n = 1'b0;
    #1 check("reset: off, bias off, integral load, gear 0",
             state == 4'd0 && bias_en == 1'b0 && integral_load == 1'b1 && gear == 4'd0);
    #104 rst_n = 1'b1;

    // cold start
    until_state(4'd1, cycles);
    check("bias start after reset", state == 4'd1 && cycles <= 2);
    wrong = 0;
    cycles = 0;
    while (state == 4'd1) begin
      if (!integral_load || search_start || lock_enable) wrong++;
      @(negedge clk);
      cycles++;
    end
    check($sformatf("steady ring: bias start ends on the second window (%0d cycles), bias on, no time-out",
                    cycles), cycles == 128 && bias_en && !bias_timed_out);
    check("bias start: integral loaded, no search start, no lock detection", wrong == 0);
    check("band search started, integral still loaded", state == 4'd2 && search_start && integral_load);
    until_state(4'd3, cycles);
    // the start is taken one edge after it is set and done is registered, so 102 cycles here
    check($sformatf("acquire the cycle after the search reports done (%0d cycles)", cycles), cycles == 102);

    // gear ladder: 9 down to 3, 32 cycles each, lock detection from gear 6, then track at gear 2
    // until lock
    for (int i = 0; i < 16; i++) gear_cycles[i] = 0;
    wrong = 0;
    while (state == 4'd3) begin
      gear_cycles[gear]++;
      if (integral_load || lock_enable != (gear <= 4'd6)) wrong++;
      @(negedge clk);
    end
    check("acquire: no integral load, lock detection over gears 6 to 3 alone", wrong == 0);
    check("gears 9 to 3, 32 cycles each",
          gear_cycles[9] == 32 && gear_cycles[8] == 32 && gear_cycles[3] == 32 && gear_cycles[2] == 0 &&
          gear_cycles[0] == 0 && gear_cycles[10] == 0);
    check("track at gear 2, lock detection on", state == 4'd4 && gear == 4'd2 && lock_enable);

    // estimator only once lock is seen
    repeat (10) @(negedge clk);
    check("track without lock: no estimator", !estimating);
    check("track without lock: gear held at 2", gear == 4'd2);
    lock = 1'b1;
    @(negedge clk);
    check("lock: gear 0", gear == 4'd0);
    repeat (2039) @(negedge clk);
    check("2040 cycles after lock: estimator still off", !estimating);
    repeat (12) @(negedge clk);
    check("2052 cycles after lock: estimator on", estimating);

    // relock from track: band search at once, estimator off
    relock = 1'b1;
    @(negedge clk) relock = 1'b0;
    check("relock from track: band search, estimator off, integral load",
          state == 4'd2 && !estimating && integral_load && !lock_enable);
    lock = 1'b0;

    // relock during the search starts a new one
    repeat (50) @(negedge clk);
    relock = 1'b1;
    @(negedge clk) relock = 1'b0;
    until_state(4'd3, cycles);
    check($sformatf("relock in band search restarts it (done %0d cycles later, 3 starts)", cycles),
          cycles == 102 && starts == 3);

    // relock during acquire
    repeat (20) @(negedge clk);
    relock = 1'b1;
    @(negedge clk) relock = 1'b0;
    check("relock in acquire: back to band search at gear 0", state == 4'd2 && gear == 4'd0);
    until_state(4'd4, cycles);

    // loss in track
    lock = 1'b1;
    repeat (3) @(negedge clk);
    lock = 1'b0;
    loss = 1'b1;
    @(negedge clk) loss = 1'b0;
    check("loss in track: band search", state == 4'd2 && !estimating);
    until_state(4'd4, cycles);

    // the estimator starts again after the relock's own lock
    lock = 1'b1;
    repeat (2040) @(negedge clk);
    check("after a relock: estimator still off 2040 cycles after the new lock", !estimating);
    repeat (12) @(negedge clk);
    check("after a relock: estimator on 2052 cycles after the new lock", estimating);

    // a loss before any lock, as lock_detect gives when lock never comes
    relock = 1'b1;
    @(negedge clk) relock = 1'b0;
    lock = 1'b0;
    until_state(4'd4, cycles);
    repeat (300) @(negedge clk);
    loss = 1'b1;
    @(negedge clk) loss = 1'b0;
    check("loss in track before lock: band search, a new search started, estimator off",
          state == 4'd2 && search_start && !estimating && integral_load);
    until_state(4'd4, cycles);
    check("loss before lock: tracking again after the search and the gears", state == 4'd4 && gear == 4'd2);

    // manual band: no search
    manual_band = 1'b1;
    relock = 1'b1;
    @(negedge clk) relock = 1'b0;
    cycles = starts;
    until_state(4'd3, wrong);
    check($sformatf("manual band: band search passes in %0d cycles with no start", wrong),
          wrong <= 2 && starts == cycles);
    manual_band = 1'b0;
    until_state(4'd4, cycles);

    // enable low holds it off; a relock while off does nothing
    enable = 1'b0;
    repeat (2) @(negedge clk);
    check("enable 0: off, bias off", state == 4'd0 && !bias_en && integral_load);
    relock = 1'b1;
    @(negedge clk) relock = 1'b0;
    repeat (100) @(negedge clk);
    check("enable 0: still off after a relock request", state == 4'd0);
    enable = 1'b1;
    until_state(4'd1, cycles);
    check("enable 1: bias start again", state == 4'd1 && cycles <= 2);
    until_state(4'd2, cycles);
    check("bias start lasts 128 cycles again", cycles == 128);

    // counts within one edge agree, in either order; two apart do not
    window_edges = '{52, 53, 52, 53, 0, 0, 0, 0};
    windows_given = 4;
    bias_start_length(length);
    check($sformatf("counts 52, 53 alternating: 128 cycles (%0d)", length), length == 128 && !bias_timed_out);
    window_edges = '{70, 60, 56, 54, 53, 0, 0, 0};
    windows_given = 5;
    bias_start_length(length);
    check($sformatf("falling counts 70, 60, 56, 54, 53: ends after 53, 320 cycles (%0d)", length),
          length == 320 && !bias_timed_out);
    window_edges = '{30, 40, 44, 46, 47, 0, 0, 0};
    windows_given = 5;
    bias_start_length(length);
    check($sformatf("rising counts 30, 40, 44, 46, 47: ends after 47, 320 cycles (%0d)", length),
          length == 320 && !bias_timed_out);
    window_edges = '{40, 42, 40, 42, 40, 42, 40, 42};
    windows_given = 8;
    bias_start_length(length);
    check($sformatf("counts two apart in turn: time-out at 512 cycles (%0d), flagged", length),
          length == 512 && bias_timed_out);

    // a ring that has not started, or runs under 16 edges a window, never agrees
    window_edges = '{0, 0, 0, 0, 0, 0, 0, 0};
    windows_given = 1;
    bias_start_length(length);
    check($sformatf("no ring: time-out at 512 cycles (%0d), flagged", length), length == 512 && bias_timed_out);
    check("no ring: band search started anyway", state == 4'd2 && search_start);
    until_state(4'd4, cycles);
    check("no ring: tracking after the time-out, flag kept", state == 4'd4 && bias_timed_out);
    window_edges = '{15, 0, 0, 0, 0, 0, 0, 0};
    windows_given = 1;
    bias_start_length(length);
    check($sformatf("15 edges a window: time-out (%0d)", length), length == 512 && bias_timed_out);
    window_edges = '{17, 0, 0, 0, 0, 0, 0, 0};
    windows_given = 1;
    bias_start_length(length);
    check($sformatf("17 edges a window: 128 cycles (%0d), the time-out flag cleared", length),
          length == 128 && !bias_timed_out);

    // a count that wraps past 1023 within a window
    count = 10'd1000;
    window_edges = '{60, 0, 0, 0, 0, 0, 0, 0};
    windows_given = 1;
    bias_start_length(length);
    check($sformatf("count wrapping: 128 cycles (%0d)", length), length == 128 && !bias_timed_out);

    tally();
    $finish;
  end

endmodule
