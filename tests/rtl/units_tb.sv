// Unit checks of loop_filter and dsm
`timescale 1ns/1ps

module units_tb;

  logic clk = 1'b0;
  always #10 clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // loop filter under test
  logic        filter_rst_n = 1'b0;
  logic        load = 1'b0;
  logic [23:0] preset = 24'd0;
  logic        early = 1'b0;
  logic [15:0] beta = 16'd7864, alpha = 16'd246, g_inv = 16'd4096;
  logic [3:0]  gear = 4'd0;
  logic        restart = 1'b0;
  logic [23:0] word, integral;

  loop_filter filter (
    .clk, .rst_n(filter_rst_n), .load, .preset, .early,
    .beta, .alpha, .g_inv, .gear, .restart, .word, .integral
  );

  // modulator under test
  logic               dsm_rst_n = 1'b0;
  logic [23:0]        dsm_word = 24'd0;
  logic [1:0]         step = 2'd0;
  logic [7:0]         code;
  logic signed [23:0] s;

  dsm modulator (.clk, .rst_n(dsm_rst_n), .word(dsm_word), .step, .code, .s);

  // Inputs change on the falling edge; results are read 1 ns after the rising edge.
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  function automatic logic [23:0] codes(input real value);
    return 24'($rtoi(value * 65536.0 + 0.5));
  endfunction

  // Loop filter: the integral moves by exactly alpha/g a cycle, with the detector's sign,
  // and the word that went to the modulator was integral +- beta/g.
  task automatic filter_track(input string name, input logic hold_early, input int count,
                              input logic [19:0] alpha_step, input logic [19:0] beta_step);
    int steps_ok = 0;
    int words_ok = 0;
    logic [23:0] previous, word_taken;
    logic signed [25:0] expected;
    for (int k = 0; k < count; k++) begin
      @(negedge clk);
      early = hold_early;
      previous = integral;
      #9;
      word_taken = word;
      @(posedge clk);
      #1;
      expected = hold_early ? $signed({2'b00, previous}) - $signed({6'd0, alpha_step})
                            : $signed({2'b00, previous}) + $signed({6'd0, alpha_step});
      if (integral === expected[23:0]) steps_ok++;
      expected = hold_early ? $signed({2'b00, integral}) - $signed({6'd0, beta_step})
                            : $signed({2'b00, integral}) + $signed({6'd0, beta_step});
      if (word_taken === expected[23:0]) words_ok++;
    end
    check({name, " integral steps by alpha/g"}, steps_ok == count);
    check({name, " word is integral +- beta/g"}, words_ok == count);
  endtask

  task automatic filter_checks();
    logic [19:0] alpha_step, beta_step;
    logic [23:0] start;
    logic        load_ok;

    // preset through load
    filter_rst_n = 1'b0;
    load = 1'b1;
    preset = codes(100.25);
    early = 1'b1;
    #25 filter_rst_n = 1'b1;
    cycles(3);
    check("filter load takes the preset", integral === codes(100.25) && word === codes(100.25));

    // load wins over the detector
    load_ok = 1'b1;
    for (int k = 0; k < 40; k++) begin
      @(negedge clk) early = ~early;
      @(posedge clk) #1;
      if (integral !== codes(100.25) || word !== codes(100.25)) load_ok = 1'b0;
    end
    check("filter holds the preset while load is high", load_ok);

    // g = 1: the steps are alpha and beta themselves
    alpha_step = 20'd246;
    beta_step  = 20'd7864;
    @(negedge clk) load = 1'b0;
    filter_track("g=1 early=1", 1'b1, 60, alpha_step, beta_step);
    filter_track("g=1 early=0", 1'b0, 60, alpha_step, beta_step);

    // g = 0.61: 1/g of 1.64 in 4.12 (6716) gives a new pair within 32 cycles
    @(negedge clk) g_inv = 16'd6716;
    cycles(33);
    alpha_step = 20'((32'd246 * 32'd6716) >> 12);
    beta_step  = 20'((32'd7864 * 32'd6716) >> 12);
    check("steps follow a new g_inv (403 and 12894)", alpha_step == 20'd403 && beta_step == 20'd12894);
    filter_track("g=0.61 early=0", 1'b0, 40, alpha_step, beta_step);
    filter_track("g=0.61 early=1", 1'b1, 40, alpha_step, beta_step);

    // the integral never moves by other than +-alpha/g, so its mean change is zero
    start = integral;
    for (int k = 0; k < 64; k++) begin
      @(negedge clk) early = k[0];
      @(posedge clk);
    end
    #1;
    check("alternating detector leaves the integral in place", integral === start);

    // bottom rail: a large step drives the integral to 0 and the word stays there
    @(negedge clk) begin
      alpha = 16'hFFFF;
      beta  = 16'hFFFF;
      g_inv = 16'h4000;
      early = 1'b1;
    end
    cycles(70);
    check("integral saturates at 0", integral === 24'd0);
    check("word saturates at 0", word === 24'd0);

    // top rail
    @(negedge clk) early = 1'b0;
    cycles(70);
    check("integral saturates at 255.99998", integral === 24'hFF_FFFF);
    check("word saturates at 255.99998", word === 24'hFF_FFFF);

    // leaving the rail again, by one step
    alpha_step = 20'((32'hFFFF * 32'h4000) >> 12);
    @(negedge clk) early = 1'b1;
    cycles(1);
    check("integral leaves the top rail by alpha/g", integral === 24'hFF_FFFF - 24'(alpha_step));

    beta  = 16'd7864;
    alpha = 16'd246;
    g_inv = 16'd4096;
  endtask

  // Modulator: mean code, bound on s, s as the running sum of code - word, codes on the step's grid.
  task automatic dsm_case(input string name, input logic [1:0] step_in, input real value,
                          input int count, input bit clear_of_rails);
    longint sum_error = 0;
    longint code_sum = 0;
    int     sum_ok = 1;
    int     grid_ok = 1;
    int     range_ok = 1;
    int     largest_s = 0;
    int     quantum, magnitude;
    real    mean;

    quantum = (step_in == 2'd0) ? 1 : (step_in == 2'd2) ? 4 : 2;
    @(negedge clk) begin
      dsm_rst_n = 1'b0;
      step = step_in;
      dsm_word = codes(value);
    end
    @(negedge clk) dsm_rst_n = 1'b1;
    for (int k = 0; k < count; k++) begin
      @(posedge clk);
      #1;
      sum_error += longint'(code) * 65536 - longint'(dsm_word);
      code_sum += longint'(code);
      if (sum_error != longint'(s)) sum_ok = 0;
      if ((code % quantum) != 0 && code != 8'd255) grid_ok = 0;
      if ($isunknown(code) || $isunknown(s)) range_ok = 0;
      magnitude = (s < 0) ? -int'(s) : int'(s);
      if (magnitude > largest_s) largest_s = magnitude;
    end
    mean = real'(code_sum) / real'(count);
    $display("  %s: mean code %0.5f for %0.5f, largest |s| %0.3f codes", name, mean, value,
             real'(largest_s) / 65536.0);
    // Near a rail the code clips, so the mean is only held within one quantizer step there.
    if (clear_of_rails) begin
      check({name, " mean code within 0.002"}, mean - value < 0.002 && value - mean < 0.002);
      check({name, " running sum of code - word equals s"}, sum_ok == 1);
    end else begin
      check({name, " mean code within one step"}, mean - value < quantum && value - mean < quantum);
    end
    check({name, " |s| under one quantizer step, and moving"},
          largest_s <= quantum * 65536 && largest_s >= quantum * 4096);
    check({name, " codes on the step's grid"}, grid_ok == 1 && range_ok == 1);
  endtask

  task automatic dsm_ramp();
    longint sum_error = 0;
    int     sum_ok = 1;
    int     range_ok = 1;
    logic [23:0] value;
    logic [23:0] taken;

    // a word that sweeps the whole range, past both rails' edges, at each step
    @(negedge clk) begin
      dsm_rst_n = 1'b0;
      step = 2'd0;
      dsm_word = 24'd0;
    end
    @(negedge clk) dsm_rst_n = 1'b1;
    value = 24'd0;
    for (int k = 0; k < 6000; k++) begin
      @(negedge clk) begin
        value = value + 24'd2797;
        dsm_word = value;
        step = 2'(k / 1500);
      end
      taken = dsm_word;
      @(posedge clk);
      #1;
      sum_error += longint'(code) * 65536 - longint'(taken);
      if ($isunknown(code)) range_ok = 0;
      if (value > codes(6.0) && value < codes(249.0) && sum_error != longint'(s)) sum_ok = 0;
      if (value < codes(6.0) || value > codes(249.0)) sum_error = longint'(s);
    end
    check("dsm ramp: code - word sums to s away from the rails", sum_ok == 1);
    check("dsm ramp: code stays known in 0..255", range_ok == 1);
  endtask

  initial begin
    filter_checks();

    dsm_case("dsm step 1 code at 100.3", 2'd0, 100.3, 4096, 1);
    dsm_case("dsm step 2 codes at 100.3", 2'd1, 100.3, 4096, 1);
    dsm_case("dsm step 4 codes at 100.3", 2'd2, 100.3, 4096, 1);
    dsm_case("dsm step 3 (as 2) at 37.77", 2'd3, 37.77, 4096, 1);
    dsm_case("dsm step 1 code at 1.0625", 2'd0, 1.0625, 4096, 1);
    dsm_case("dsm rail: step 4 codes at 250.91", 2'd2, 250.91, 4096, 0);
    dsm_case("dsm rail: step 4 codes at 0.4", 2'd2, 0.4, 4096, 0);
    dsm_case("dsm rail: step 1 code at 255.9", 2'd0, 255.9, 4096, 0);
    dsm_ramp();

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
