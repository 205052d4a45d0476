// Unit checks of band_search with freq_count: a ring whose frequency is set for each band
`timescale 1ns/1ps

module band_search_tb;

  `include "check.svh"

  logic clk = 1'b0;
  always #10 clk = ~clk;

  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [9:0] count;
  logic [4:0] band;
  logic       done, slow_end, fast_end;

  // ring frequency of each band (MHz) and the divider ratio
  real ring_mhz [32];
  int  ratio = 16;

  // the band is unknown before the first reset
  logic div_clk = 1'b0;
  always begin
    if ($isunknown(band))
      #1;
    else
      #(500.0 * ratio / ring_mhz[band]) div_clk = ~div_clk;
  end

  freq_count #(.WIDTH(10)) counter (.clk, .rst_n, .div_clk, .count);
  band_search #(.WIDTH(10)) search (.clk, .rst_n, .start, .count, .band, .done, .slow_end, .fast_end);

  // the end flags as they stand in the cycle that done is high
  logic slow_at_done, fast_at_done;
  always @(posedge clk)
    if (done) begin
      slow_at_done <= slow_end;
      fast_at_done <= fast_end;
    end

  // geometric bands from a lowest frequency with a set ratio between neighbours
  task automatic geometric(input real lowest, input real band_ratio);
    for (int b = 0; b < 32; b++) ring_mhz[b] = lowest * band_ratio ** b;
  endtask

  // The nearest band by frequency must be found unless the distances of the two nearest differ
  // by less than 1.5 counts of 64, where either is right.
  task automatic search_case(input string name, input int n);
    int  nearest, second, cycles;
    real target, distance, best, next_best;
    ratio  = n;
    target = 50.0 * n;
    best = 1.0e9;
    next_best = 1.0e9;
    nearest = 0;
    second = 0;
    for (int b = 0; b < 32; b++) begin
      distance = (ring_mhz[b] > target) ? ring_mhz[b] - target : target - ring_mhz[b];
      if (distance < best) begin
        next_best = best;
        second = nearest;
        best = distance;
        nearest = b;
      end else if (distance < next_best) begin
        next_best = distance;
        second = b;
      end
    end
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 1;
    while (!done && cycles < 1000) begin
      @(negedge clk);
      cycles++;
    end
    $display("  %s: band %0d after %0d cycles, nearest %0d (%0.1f MHz off), next %0d (%0.1f MHz off)",
             name, band, cycles, nearest, best, second, next_best);
    if ((next_best - best) / target > 1.5 / 64.0)
      check({name, ": nearest band"}, band == 5'(nearest));
    else
      check({name, ": one of the two nearest bands"}, band == 5'(nearest) || band == 5'(second));
    check({name, ": search within 340 cycles"}, cycles <= 340);
    repeat (3) @(negedge clk);
    check({name, ": band held after the search"}, band == 5'(nearest) || band == 5'(second));
  endtask

  initial begin
    geometric(450.0, 1.037);
    #35 rst_n = 1'b0;
    #1 check("band 16 in reset", band === 5'd16 && done === 1'b0);
    #104 rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // bands 3.7% apart from 450 MHz
    for (int n = 12; n <= 20; n++)
      search_case($sformatf("3.7%% bands, N = %0d", n), n);
    check("a target inside the range raises no end flag", !slow_at_done && !fast_at_done && !slow_end && !fast_end);

    // 7% apart: the band edges fall between the targets
    geometric(420.0, 1.07);
    search_case("7% bands, N = 12", 12);
    search_case("7% bands, N = 17", 17);
    search_case("7% bands, N = 20", 20);

    // targets beyond either end of the range
    geometric(700.0, 1.01);
    search_case("all bands fast, N = 12", 12);
    check("all bands fast gives band 0", band == 5'd0);
    check("all bands fast: fast end flagged with done, slow not", fast_at_done && !slow_at_done);
    check("fast end held after the search", fast_end && !slow_end);
    geometric(300.0, 1.02);
    search_case("all bands slow, N = 20", 20);
    check("all bands slow gives band 31", band == 5'd31);
    check("all bands slow: slow end flagged with done, fast not", slow_at_done && !fast_at_done);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    check("a new search clears the end flags", !slow_end && !fast_end);

    // band 31 just faster than the target: an end band, but not short of it
    geometric(300.0, 1.02);
    ring_mhz[31] = 1004.0;
    ring_mhz[30] = 985.0;
    search_case("band 31 just over 1000 MHz", 20);
    check("band 31 just over the target raises no end flag", band == 5'd31 && !slow_at_done && !fast_at_done);

    // an unequal pair on each side of 800 MHz: 770 and 812 (nearer above), then 788 and 830
    geometric(450.0, 1.037);
    ring_mhz[15] = 770.0;
    ring_mhz[16] = 812.0;
    ring_mhz[17] = 850.0;
    for (int b = 18; b < 32; b++) ring_mhz[b] = 850.0 * 1.037 ** (b - 17);
    search_case("770 and 812 MHz about 800", 16);
    check("770 and 812 MHz about 800 gives 16", band == 5'd16);
    ring_mhz[15] = 788.0;
    ring_mhz[16] = 830.0;
    search_case("788 and 830 MHz about 800", 16);
    check("788 and 830 MHz about 800 gives 15", band == 5'd15);

    // a start during a search begins again
    ring_mhz[15] = 770.0;
    ring_mhz[16] = 812.0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (100) @(negedge clk);
    search_case("restarted search", 16);
    check("restarted search gives 16", band == 5'd16);

    tally();
    $finish;
  end

endmodule
