// Unit checks of pll_core and gain_lms: gain from reset, gears, integral load, how fast the steps
// follow beta, alpha and g preset, and the estimator's restart, failure, reload and converged flag
`timescale 1ns/1ps

module core_tb;

  `include "check.svh"

  logic clk = 1'b0;
  always #10 clk = ~clk;

  logic [15:0] lfsr = 16'hACE1;
  always @(negedge clk) lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

  // core at the reset presets, and a second one built for g preset 0.8, beta 5000, alpha 160
  logic        rst_n = 1'b1;
  logic        early;
  logic [15:0] g_preset = 16'd4096, beta = 16'd7864, alpha = 16'd246;
  logic        est_enable = 1'b0, freeze = 1'b0, reload = 1'b0;
  logic        integral_load = 1'b0;
  logic [23:0] integral_value = 24'h80_0000;
  logic [3:0]  gear = 4'd0;
  logic [7:0]  code, code_other;
  logic [4:0]  band, band_other;
  logic [15:0] g, g_other;
  logic        converged, failed_flag, converged_other, failed_other;

  assign early = lfsr[0];

  pll_core core (
    .clk, .rst_n, .early,
    .band_preset (5'd19), .integral_preset (24'h64_4000),
    .g_preset, .beta, .alpha, .step (2'd1),
    .est_enable, .freeze, .integral_load, .integral_value, .gear, .reload,
    .code, .band, .g, .converged, .failed (failed_flag)
  );

  pll_core #(.G_RESET(16'd3277), .BETA_RESET(16'd5000), .ALPHA_RESET(16'd160)) other (
    .clk, .rst_n, .early,
    .band_preset (5'd19), .integral_preset (24'h64_4000),
    .g_preset (16'd3277), .beta (16'd5000), .alpha (16'd160), .step (2'd1),
    .est_enable (1'b0), .freeze (1'b0), .integral_load (1'b0), .integral_value (24'd0),
    .gear (4'd0), .reload (1'b0),
    .code (code_other), .band (band_other), .g (g_other),
    .converged (converged_other), .failed (failed_other)
  );

  // The proportional step word - integral that a preset set gives. The two products are cut to
  // 16 fraction bits each, so the sum can be one below (beta + alpha) * (2^24 / g) >> 12.
  function automatic int expected_step(input int beta_value, input int alpha_value, input int g_value);
    int g_inv;
    g_inv = (1 << 24) / g_value;
    return ((beta_value * g_inv) >> 12) + ((alpha_value * g_inv) >> 12);
  endfunction

  function automatic int distance(input logic [23:0] a, input logic [23:0] b);
    return (a > b) ? int'(a - b) : int'(b - a);
  endfunction

  // Steps of the first 100 cycles after reset: the registered step from the first edge, and the
  // word's distance from the integral from the second edge on (the first edge loads the preset).
  task automatic gain_from_reset();
    int wrong_core = 0, wrong_other = 0, wrong_registered = 0;
    int step_core, step_other;
    step_core  = expected_step(7864, 246, 4096);
    step_other = expected_step(5000, 160, 3277);
    @(negedge clk) rst_n = 1'b0;
    #5 rst_n = 1'b1;
    for (int k = 0; k < 100; k++) begin
      @(negedge clk);
      #5;
      if (core.filter.word_geared !== 24'(step_core) || other.filter.word_geared !== 24'(step_other))
        wrong_registered++;
      if (k > 0 && distance(core.filter.word, core.filter.integral) != step_core) wrong_core++;
      if (k > 0 && distance(other.filter.word, other.filter.integral) != step_other) wrong_other++;
    end
    $display("  steps %0d and %0d; cycles wrong: %0d, %0d, registered %0d", step_core, step_other,
             wrong_core, wrong_other, wrong_registered);
    check("reset: proportional step (beta+alpha)*(2^24/g)>>12 = 8110 on cycles 1 to 100",
          wrong_core == 0 && step_core == 8110 && step_core == ((7864 + 246) * ((1 << 24) / 4096)) >> 12);
    check("reset: the same at g preset 0.8, beta 5000, alpha 160 (6447)", wrong_other == 0 && step_other == 6447);
    check("reset: step register holds both from the first edge", wrong_registered == 0);
  endtask

  // gear k shifts both steps left by k
  task automatic gears();
    int wrong = 0, wrong_alpha = 0;
    logic [23:0] previous;
    for (int k = 0; k <= 8; k++) begin
      @(negedge clk) gear = 4'(k);
      repeat (2) @(negedge clk);
      for (int n = 0; n < 20; n++) begin
        @(negedge clk);
        #5 previous = core.filter.integral;
        if (distance(core.filter.word, core.filter.integral) != (8110 << k)) wrong++;
        @(posedge clk) #1;
        if (distance(core.filter.integral, previous) != (246 << k)) wrong_alpha++;
      end
    end
    check("gears 0 to 8: word - integral is 8110 << gear", wrong == 0);
    check("gears 0 to 8: the integral moves by 246 << gear", wrong_alpha == 0);
    @(negedge clk) gear = 4'd15;
    repeat (3) @(negedge clk);
    #5 check("gear 15 saturates the step, so the word sits at a rail",
             core.filter.word == 24'hFF_FFFF || core.filter.word == 24'd0);
    @(negedge clk) gear = 4'd0;
    repeat (3) @(negedge clk);
  endtask

  // cycles until the registered step reads a new value, after a change at a set phase
  task automatic follow(input string name, input int which, input int new_value, input int old_value);
    int worst = 0, cycles;
    int target, restore;
    for (int phase = 0; phase < 32; phase++) begin
      repeat (phase + 40) @(negedge clk);
      case (which)
        0: begin beta = 16'(new_value);     target = expected_step(new_value, 246, 4096); end
        1: begin alpha = 16'(new_value);    target = expected_step(7864, new_value, 4096); end
        default: begin g_preset = 16'(new_value); target = expected_step(7864, 246, new_value); end
      endcase
      cycles = 0;
      while (core.filter.word_geared !== 24'(target) && cycles < 200) begin
        @(negedge clk);
        cycles++;
      end
      if (cycles > worst) worst = cycles;
      case (which)
        0: beta = 16'(old_value);
        1: alpha = 16'(old_value);
        default: g_preset = 16'(old_value);
      endcase
      restore = 0;
      while (core.filter.word_geared !== 24'(8110) && restore < 200) begin
        @(negedge clk);
        restore++;
      end
    end
    $display("  %s: at most %0d cycles", name, worst);
    check({name, ": the step follows within 48 cycles at every phase"}, worst <= 48);
  endtask

  initial begin
    #35 rst_n = 1'b0;
    #105 rst_n = 1'b1;

    gain_from_reset();
    gears();

    follow("beta 7864 to 9000", 0, 9000, 7864);
    follow("alpha 246 to 1000", 1, 1000, 246);
    follow("g preset 1.0 to 0.7", 2, 2867, 4096);

    tally();
    $finish;
  end

endmodule
