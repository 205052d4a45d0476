// Unit checks of gain_lms: taps on g preset, freeze, reload, failure, the step-size ladder and
// the converged flag
`timescale 1ns/1ps

module estimator_tb;

  `include "check.svh"

  // Each build has its own clock, so the long run of the one-tap build leaves the other idle.
  logic clk = 1'b0;
  always #10 clk = ~clk;
  logic run_eight = 1'b1, run_one = 1'b0;
  logic clk_eight, clk_one;
  assign clk_eight = clk && run_eight;
  assign clk_one   = clk && run_one;

  // three independent seeded sequences, so that s is not correlated with the sign or the code
  int seed_sign = 11, seed_code = 23, seed_s = 37;
  logic [31:0] random_sign, random_code, random_s;
  always @(negedge clk) begin
    random_sign <= $random(seed_sign);
    random_code <= $random(seed_code);
    random_s    <= $random(seed_s);
  end

  // busy inputs: random sign, code 127 or 128 about an integral of 127.5, s a quarter code of either
  // sign on one cycle in eight, so that the taps move as slowly as a locked loop's
  logic               rst_n = 1'b1;
  logic               quiet = 1'b0;
  logic               early;
  logic [7:0]         code;
  logic [23:0]        integral = 24'h7F_8000;
  logic signed [23:0] s;

  assign early = random_sign[7];
  assign code  = 8'd127 + 8'(random_code[8]);
  assign s     = (quiet || random_s[10:8] != 3'd0) ? 24'sd0 : random_s[20] ? -24'sd16384 : 24'sd16384;

  logic        enable = 1'b0, freeze = 1'b0, reload = 1'b0;
  logic [15:0] g_preset = 16'd4096;
  logic [15:0] g, g_inv;
  logic        g_inv_updated, converged, failed_flag;

  gain_lms #(.TAPS(8)) eight (
    .clk (clk_eight), .rst_n, .enable, .freeze, .reload, .early, .code, .integral, .s, .g_preset,
    .g, .g_inv, .g_inv_updated, .converged, .failed (failed_flag)
  );

  logic        enable_one = 1'b0, freeze_one = 1'b0;
  logic [15:0] g_one, g_inv_one;
  logic        g_inv_updated_one, converged_one, failed_one;

  gain_lms #(.TAPS(1)) one (
    .clk (clk_one), .rst_n, .enable (enable_one), .freeze (freeze_one), .reload (1'b0),
    .early, .code, .integral, .s (24'sd0), .g_preset (16'd4096),
    .g (g_one), .g_inv (g_inv_one), .g_inv_updated (g_inv_updated_one),
    .converged (converged_one), .failed (failed_one)
  );

  function automatic logic [15:0] reciprocal(input logic [15:0] value);
    return (value <= 16'd256) ? 16'hFFFF : 16'((32'd1 << 24) / 32'(value));
  endfunction

  // taps of the eight-tap build as one word, to see whether any moved
  localparam int TapBits = $bits(eight.taps[0]);

  function automatic logic [8*TapBits-1:0] taps_now();
    for (int i = 0; i < 8; i++) taps_now[TapBits*i +: TapBits] = eight.taps[i];
  endfunction

  function automatic logic [8*TapBits-1:0] preset_taps(input logic [15:0] preset);
    for (int i = 0; i < 8; i++) preset_taps[TapBits*i +: TapBits] = eight.preset_tap(preset, i);
  endfunction

  // cycles until g and 1/g read a preset's value
  task automatic settle_on(input logic [15:0] preset, output int cycles);
    cycles = 0;
    while ((g !== preset || g_inv !== reciprocal(preset)) && cycles < 100) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  task automatic eight_tap_checks();
    int cycles, moved;
    logic [8*TapBits-1:0] held;
    logic [15:0] g_held, g_inv_held;

    // before the first enable the taps follow g preset
    @(negedge clk) g_preset = 16'h0C00;
    settle_on(16'h0C00, cycles);
    check($sformatf("untrained: g and 1/g follow g preset 0.75 in %0d cycles (at most 20)", cycles),
          cycles <= 20 && taps_now() == preset_taps(16'h0C00));
    @(negedge clk) g_preset = 16'd4096;
    settle_on(16'd4096, cycles);

    // adapting moves the taps; freeze holds taps, g and 1/g
    @(negedge clk) enable = 1'b1;
    repeat (300) @(negedge clk);
    check("enabled: the taps move off the preset", taps_now() != preset_taps(16'd4096));

    // while adapting, a division starts every 32 cycles and 1/g is the divisor's reciprocal
    cycles = 0;
    moved = 0;
    repeat (640) begin
      @(negedge clk);
      if (eight.slot == 5'd1) cycles++;
      if (eight.slot == 5'd18 && g_inv != reciprocal(eight.divisor)) moved++;
    end
    check($sformatf("adapting: %0d divisions in 640 cycles, 1/g the divisor's reciprocal after each", cycles),
          cycles == 20 && moved == 0);
    freeze = 1'b1;
    repeat (2) @(negedge clk);
    held = taps_now();
    g_held = g;
    g_inv_held = g_inv;
    moved = 0;
    repeat (200) begin
      @(negedge clk);
      if (taps_now() != held || g != g_held || g_inv != g_inv_held) moved++;
    end
    check("frozen: taps, g and 1/g hold for 200 cycles", moved == 0);

    // reload, while frozen, without reset
    g_preset = 16'h1400;
    repeat (3) @(negedge clk);
    check("frozen: a new g preset alone changes nothing", taps_now() == held);
    reload = 1'b1;
    @(negedge clk) reload = 1'b0;
    settle_on(16'h1400, cycles);
    check($sformatf("reload: taps from g preset 1.25, 1/g 3276 in %0d cycles", cycles + 1),
          taps_now() == preset_taps(16'h1400) && cycles + 1 <= 20 && g_inv == 16'd3276);
    freeze = 1'b0;

    // a preset at the rail fails at once; failed holds the taps on g preset and stops adapting
    @(negedge clk) g_preset = 16'h0100;
    reload = 1'b1;
    @(negedge clk) reload = 1'b0;
    repeat (3) @(negedge clk);
    check("g at its rail while adapting: failed", failed_flag === 1'b1);
    g_preset = 16'h0C00;
    settle_on(16'h0C00, cycles);
    check($sformatf("failed: taps follow g preset 0.75, 1/g 5461 in %0d cycles", cycles),
          cycles <= 20 && g_inv == 16'd5461 && taps_now() == preset_taps(16'h0C00));
    moved = 0;
    repeat (200) begin
      @(negedge clk);
      if (taps_now() != preset_taps(16'h0C00)) moved++;
    end
    check("failed: no adaptation and the flag holds for 200 cycles", moved == 0 && failed_flag === 1'b1);
    reload = 1'b1;
    @(negedge clk) reload = 1'b0;
    repeat (20) @(negedge clk);
    check("reload after failure: flag cleared, adapting again from the preset",
          failed_flag === 1'b0 && taps_now() != preset_taps(16'h0C00));
  endtask

  // One-tap build with s = 0, so the taps and g stay still and only the ladder decides the flag.
  // Gears change at ages 8192, 16384, 32768 and 65536; the flag needs four 4096-cycle windows
  // after the last one.
  task automatic ladder_checks();
    int early_flag = 0, rise = -1, boost_wrong = 0;
    run_eight = 1'b0;
    run_one = 1'b1;
    quiet = 1'b1;
    @(negedge clk) enable_one = 1'b1;
    for (int k = 1; k <= 90000; k++) begin
      @(negedge clk);
      if (converged_one && !one.final_gear) early_flag++;
      if (converged_one && rise < 0) rise = k;
      if ((k == 100 && one.boost != 3'd4) || (k == 8300 && one.boost != 3'd3) ||
          (k == 16500 && one.boost != 3'd2) || (k == 33000 && one.boost != 3'd1) ||
          (k == 65700 && one.boost != 3'd0))
        boost_wrong++;
    end
    $display("  converged rose %0d cycles after enable", rise);
    check("ladder: step size 2^-7, -8, -9, -10, -11 at ages 100, 8300, 16500, 33000, 65700", boost_wrong == 0);
    check("converged never set before the final step size", early_flag == 0);
    check("converged set 65536 + 4 x 4096 cycles after enable, within 4", rise >= 81916 && rise <= 81924);

    freeze_one = 1'b1;
    repeat (100) @(negedge clk);
    check("frozen: converged and the age hold", converged_one === 1'b1 && one.final_gear);
    freeze_one = 1'b0;
    repeat (2) @(negedge clk);
    check("freeze cleared: ladder back at 2^-7 and converged cleared",
          one.boost == 3'd4 && one.age < 4 && converged_one === 1'b0);

    // a failure after convergence clears the flag
    rise = -1;
    for (int k = 1; k <= 90000 && rise < 0; k++) begin
      @(negedge clk);
      if (converged_one) rise = k;
    end
    force one.g_at_rail = 1'b1;
    @(negedge clk) release one.g_at_rail;
    early_flag = 0;
    repeat (100) begin
      @(negedge clk);
      if (converged_one !== 1'b0 || failed_one !== 1'b1) early_flag++;
    end
    check("converged again, then a failure: converged cleared while failed holds for 100 cycles",
          rise > 0 && early_flag == 0);
    run_one = 1'b0;
  endtask

  initial begin
    #35 rst_n = 1'b0;
    #105 rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check("from reset: g 1.0 and 1/g 4096", g == 16'd4096 && g_inv == 16'd4096);

    eight_tap_checks();
    ladder_checks();

    tally();
    $finish;
  end

endmodule
