// Checks of pll_ctrl in a behavioural loop: register map, cold start, relock, N errors, freeze,
// loss of lock, a lock that never comes, band search's end flags, manual band, the estimator's
// enable and reload, and a bias start whose ring never runs. The ring here is an ideal current-controlled oscillator with geometric
// bands and no noise, so the loop figures it gives are only for the logic; the model judges the loop.
`timescale 1ns/1ps

module pll_ctrl_tb;

  `include "check.svh"

  logic clk = 1'b0;
  always #10 clk = ~clk;

  logic        rst_n = 1'b1;
  logic        bus_en = 1'b0, bus_we = 1'b0;
  logic [3:0]  bus_addr = 4'd0;
  logic [15:0] bus_wdata = 16'd0;
  logic [15:0] bus_rdata;
  logic [7:0]  code;
  logic [4:0]  band, n_div;
  logic        bias_en, lock, loss_of_lock;
  logic        early = 1'b0;
  logic        div_clk = 1'b0;

  pll_ctrl ctrl (
    .clk, .rst_n, .early, .div_clk,
    .bus_en, .bus_we, .bus_addr, .bus_wdata, .bus_rdata,
    .code, .band, .n_div, .bias_en, .lock, .loss_of_lock
  );

  // Ring: band b runs at 450 MHz x 1.037^b x scale, and the DAC moves it by 0.125% a code. The
  // DAC's code passes two poles near 8 and 16 MHz, stepped once a reference cycle, as the RC
  // filter does, so the modulator's dither reaches the ring filtered.
  real scale = 1.0;
  logic ring_held = 1'b0;
  real filter_first = 128.0, filter_second = 128.0;
  always @(negedge clk)
    if (!$isunknown(code)) begin
      filter_first  = filter_first + 0.634 * (real'(code) - filter_first);
      filter_second = filter_second + 0.866 * (filter_first - filter_second);
    end

  function automatic real ring_mhz(input int band_in, input real code_in);
    return 450.0 * 1.037 ** band_in * scale * (1.0 + 0.00125 * (code_in - 128.0));
  endfunction

  always begin
    if ($isunknown(band) || $isunknown(n_div) || !bias_en || ring_held)
      #1;
    else
      #(500.0 * n_div / ring_mhz(band, filter_second)) div_clk = ~div_clk;
  end

  // detector: the divider level at the rising reference edge, retimed on the falling edge
  logic sampled = 1'b0;
  always @(posedge clk) sampled <= div_clk;
  always @(negedge clk) early <= sampled;

  // bus
  task automatic bus_write(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    bus_en = 1'b1;
    bus_we = 1'b1;
    bus_addr = address;
    bus_wdata = data;
    @(negedge clk);
    bus_en = 1'b0;
    bus_we = 1'b0;
  endtask

  task automatic bus_read(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk);
    bus_en = 1'b1;
    bus_we = 1'b0;
    bus_addr = address;
    @(negedge clk);
    bus_en = 1'b0;
    data = bus_rdata;
  endtask

  function automatic int nearest_band(input int n);
    int best = 0;
    real distance, best_distance = 1.0e9;
    for (int b = 0; b < 32; b++) begin
      distance = ring_mhz(b, 128.0) - 50.0 * n;
      if (distance < 0) distance = -distance;
      if (distance < best_distance) begin
        best_distance = distance;
        best = b;
      end
    end
    return best;
  endfunction

  // wait for lock, noting when each state was entered (cycles from the call)
  int state_entered [5];
  task automatic wait_for_lock(input int limit, output int cycles);
    logic [3:0] last_state;
    for (int i = 0; i < 5; i++) state_entered[i] = -1;
    last_state = 4'hF;
    cycles = 0;
    while (lock !== 1'b1 && cycles < limit) begin
      @(negedge clk);
      cycles++;
      if (ctrl.state != last_state && ctrl.state <= 4) state_entered[ctrl.state] = cycles;
      last_state = ctrl.state;
    end
  endtask

  function automatic logic [8*27-1:0] taps_now();
    for (int i = 0; i < 8; i++) taps_now[27*i +: 27] = ctrl.core.estimator.taps[i];
  endfunction

  logic [15:0] data;
  int cycles, wrong, moved, relocks, code_sum;
  logic [8*27-1:0] taps_held;
  logic [15:0] g_held, g_inv_held;

  // gain from reset: the filter's proportional step on each of the first 100 cycles
  task automatic gain_from_reset();
    wrong = 0;
    for (int k = 0; k < 100; k++) begin
      @(negedge clk);
      if (ctrl.core.filter.word_geared !== 24'd8110 || ctrl.core.filter.alpha_geared !== 24'd246) wrong++;
    end
    check("reset: steps 8110 and 246 (beta, alpha at g preset 1.0) on each of the first 100 cycles", wrong == 0);
  endtask

  task automatic register_resets();
    bus_read(4'd1, data);
    check("N reads 16", data == 16'd16 && n_div == 5'd16);
    bus_read(4'd2, data);
    check("beta reads 7864", data == 16'd7864);
    bus_read(4'd3, data);
    check("alpha reads 246", data == 16'd246);
    bus_read(4'd8, data);
    check("g preset reads 4096", data == 16'd4096);
    // g moves while the estimator runs, so the read is held against g of the same edge
    @(negedge clk);
    bus_en = 1'b1;
    bus_addr = 4'd7;
    @(posedge clk) g_held = ctrl.core.g;
    #1 check("g reads the estimator's g", bus_rdata == g_held);
    @(negedge clk) bus_en = 1'b0;
    bus_read(4'd4, data);
    check("status: lock, state 4, no loss, converged, failed or N error", data == 16'h0041);
  endtask

  // A read returns on the cycle after bus_en, and a write is readable on the next read.
  task automatic bus_timing();
    @(negedge clk);
    bus_en = 1'b1;
    bus_addr = 4'd2;
    @(posedge clk) #1;
    check("read data registered at the edge that takes bus_en", bus_rdata == 16'd7864);
    @(negedge clk) bus_en = 1'b0;
    bus_write(4'd3, 16'd300);
    bus_read(4'd3, data);
    check("alpha written and read back", data == 16'd300 && ctrl.alpha == 16'd300);
    bus_write(4'd3, 16'd246);
    bus_read(4'd9, data);
    check("unused address reads 0", data == 16'd0);
  endtask

  initial begin
    #35 rst_n = 1'b0;
    #1 data = {bus_rdata[15:1], ^{bus_rdata, code, band, n_div, bias_en, lock, loss_of_lock}};
    check("outputs known 1 ns into reset", data[0] !== 1'bx);
    #104 rst_n = 1'b1;

    // cold start
    fork
      begin
        gain_from_reset();

        // The ideal ring here has no noise, so the loop and the estimator see the modulator's
        // dither alone. A 2-code step keeps that dither strong enough; at 1 code this noiseless
        // loop settles into a slow limit cycle of +-48 in the lock window's sum, and the relock
        // below never locks.
        bus_read(4'd0, data);
        check($sformatf("control reads 0x%04h after reset (enable, estimator enable, step 0)", data),
              data == 16'h0003);
        bus_write(4'd0, 16'h0023);
      end
      wait_for_lock(2000, cycles);
    join
    $display("  cold start: bias %0d, search %0d, acquire %0d, track %0d, lock %0d cycles (band %0d, code %0d)",
             state_entered[1], state_entered[2], state_entered[3], state_entered[4], cycles + 100, band, code);
    check("cold start: states 1, 2, 3, 4 in order", state_entered[1] > 0 && state_entered[1] < state_entered[2] &&
          state_entered[2] < state_entered[3] && state_entered[3] < state_entered[4]);
    // the first window loses the cycles before the ring starts and its count's delay
    check($sformatf("cold start: bias start ends on the second and third windows' counts, 192 cycles (%0d)",
                    state_entered[2] - state_entered[1]), state_entered[2] - state_entered[1] == 192);
    check("cold start: lock within 20 us (1000 cycles)", lock === 1'b1 && cycles + 100 <= 1000);
    check("cold start: band nearest 800 MHz", band == 5'(nearest_band(16)));
    check("cold start: bias on", bias_en === 1'b1);
    repeat (2) @(negedge clk);
    check("estimator not yet enabled just after lock", ctrl.core.est_enable === 1'b0);
    repeat (2048) @(negedge clk);
    check("estimator enabled 2050 cycles after lock", ctrl.core.est_enable === 1'b1);

    register_resets();
    bus_timing();

    // lock holds while tracking
    wrong = 0;
    repeat (2000) begin
      @(negedge clk);
      if (lock !== 1'b1) wrong++;
    end
    check("lock holds for 2000 cycles", wrong == 0 && loss_of_lock === 1'b0);

    // illegal N: error bit, old N kept, no relock
    for (int i = 0; i < 5; i++) begin
      logic [15:0] value;
      value = (i == 0) ? 16'd11 : (i == 1) ? 16'd21 : (i == 2) ? 16'd0 : (i == 3) ? 16'd31 : 16'h0030;
      bus_write(4'd1, value);
      @(negedge clk);
      bus_read(4'd4, data);
      check($sformatf("N = %0d: N error set, N stays 16, no relock", value),
            data[8] && n_div == 5'd16 && ctrl.state == 4'd4 && lock === 1'b1);
      bus_write(4'd4, 16'h0100);
      bus_read(4'd4, data);
      check("N error cleared by writing 1", !data[8]);
    end
    bus_write(4'd1, 16'd16);
    repeat (2) @(negedge clk);
    check("N = 16 again: no relock", ctrl.state == 4'd4 && lock === 1'b1);

    // relock to N = 20
    bus_write(4'd1, 16'd20);
    @(negedge clk);
    check("N = 20: relock starts with band search", ctrl.state == 4'd2 && n_div == 5'd20);
    wait_for_lock(2000, cycles);
    $display("  relock to N = 20: lock after %0d cycles (band %0d, code %0d)", cycles, band, code);
    check("N = 20: lock within 1000 cycles, nearest band", lock === 1'b1 && cycles <= 1000 &&
          band == 5'(nearest_band(20)));

    // relock while frozen keeps taps, g and 1/g; the integral is loaded with 128.0 on the way
    repeat (3000) @(negedge clk);
    bus_write(4'd0, 16'h0027);
    repeat (40) @(negedge clk);
    taps_held = taps_now();
    g_held = ctrl.core.g;
    g_inv_held = ctrl.core.g_inv;
    check("estimator has moved g off the preset before the freeze", g_held != 16'd4096);
    bus_write(4'd0, 16'h0037);
    bus_read(4'd0, data);
    check("relock bit reads 0", data == 16'h0027);
    moved = 0;
    wrong = 0;
    cycles = 0;
    while (lock !== 1'b1 && cycles < 2000) begin
      @(negedge clk);
      cycles++;
      if (taps_now() != taps_held || ctrl.core.g != g_held || ctrl.core.g_inv != g_inv_held) moved++;
      if (ctrl.state == 4'd2 && ctrl.core.filter.integral != 24'h80_0000) wrong++;
    end
    check("frozen relock: lock again", lock === 1'b1);
    check("frozen relock: taps, g and 1/g held throughout", moved == 0);
    check("frozen relock: integral at 128.0 through band search", wrong == 0);
    bus_write(4'd0, 16'h0023);

    // loss of lock: the ring jumps 6% fast
    repeat (200) @(negedge clk);
    scale = 1.06;
    cycles = 0;
    while (loss_of_lock !== 1'b1 && cycles < 500) begin
      @(negedge clk);
      cycles++;
    end
    check($sformatf("ring 6%% fast: loss of lock in %0d cycles, sticky bit set", cycles), loss_of_lock === 1'b1);
    wait_for_lock(2000, cycles);
    check("after the loss: relocked by itself", lock === 1'b1 && state_entered[2] >= 0);
    bus_read(4'd4, data);
    check("status: lock and loss of lock both set", data[0] && data[1]);
    bus_write(4'd4, 16'h0002);
    bus_read(4'd4, data);
    check("loss of lock cleared by writing 1", !data[1] && loss_of_lock === 1'b0);
    scale = 1.0;
    wait_for_lock(100, cycles);
    repeat (500) @(negedge clk);
    wait_for_lock(3000, cycles);

    // manual band
    bus_write(4'd5, 16'd12);
    bus_write(4'd0, 16'h002B);
    bus_write(4'd0, 16'h003B);
    repeat (20) @(negedge clk);
    bus_read(4'd5, data);
    check("manual band: band 12 in use and read back", band == 5'd12 && data == 16'd12);
    bus_write(4'd0, 16'h0033);
    wait_for_lock(2000, cycles);
    check("manual band cleared, relock: searched band again", lock === 1'b1 && band == 5'(nearest_band(20)));

    // estimator off: the taps follow g preset, and the steps follow within 48 cycles
    bus_write(4'd0, 16'h0021);
    bus_write(4'd8, 16'h0C00);
    cycles = 0;
    while (ctrl.core.filter.word_geared != 24'(((7864 * 5461) >> 12) + ((246 * 5461) >> 12)) && cycles < 100) begin
      @(negedge clk);
      cycles++;
    end
    check($sformatf("estimator off: g preset 0.75 reaches the steps in %0d cycles", cycles + 1),
          cycles + 1 <= 48 && ctrl.core.g == 16'h0C00);
    bus_write(4'd8, 16'd4096);

    // reload through control[7] while the estimator runs
    bus_write(4'd0, 16'h0023);
    repeat (300) @(negedge clk);
    bus_write(4'd8, 16'h1400);
    bus_write(4'd0, 16'h00A3);
    @(posedge clk) #1;
    check("reload: taps from g preset 1.25", ctrl.core.estimator.taps[1] == ctrl.core.estimator.preset_tap(16'h1400, 1));
    bus_read(4'd0, data);
    check("reload bit reads 0", data == 16'h0023);

    // quantizer step straight to the modulator
    bus_write(4'd0, 16'h0003);
    check("step 0 reaches the modulator", ctrl.core.modulator.step == 2'd0);
    bus_write(4'd0, 16'h0043);
    check("step 2 reaches the modulator", ctrl.core.modulator.step == 2'd2);

    // enable low holds the sequencer off
    bus_write(4'd0, 16'h0022);
    repeat (3) @(negedge clk);
    check("enable 0: state off, bias off, no lock", ctrl.state == 4'd0 && bias_en === 1'b0 && lock === 1'b0);
    repeat (200) @(negedge clk);
    check("enable 0: still off 200 cycles later", ctrl.state == 4'd0);
    bus_write(4'd0, 16'h0023);
    wait_for_lock(2000, cycles);
    check("enable 1: cold start again, lock", lock === 1'b1 && state_entered[1] > 0);

    // estimator enable bit written in the cycle after lock
    for (int trial = 0; trial < 3; trial++) begin
      bus_write(4'd0, 16'h0021);
      bus_write(4'd0, 16'h0031);
      wait_for_lock(2000, cycles);
      bus_write(4'd0, 16'h0023);
      wrong = 0;
      repeat (3000) begin
        @(negedge clk);
        if (ctrl.core.failed) wrong++;
      end
      check($sformatf("estimator enabled right after lock (relock %0d): never failed in 3000 cycles", trial),
            lock === 1'b1 && wrong == 0 && ctrl.core.g != 16'd4096);
    end

    // converged as status shows it: never with failed, never while the estimator is held off
    force ctrl.converged = 1'b1;
    force ctrl.failed = 1'b0;
    bus_read(4'd4, data);
    check("converged shown while the estimator runs", data[2] && !data[3] && ctrl.core.est_enable);
    force ctrl.failed = 1'b1;
    bus_read(4'd4, data);
    check("converged with failed: status converged 0, failed 1", !data[2] && data[3]);
    force ctrl.failed = 1'b0;
    bus_write(4'd0, 16'h0033);
    bus_read(4'd4, data);
    check("converged held by the estimator through a relock: status converged 0",
          !data[2] && !ctrl.core.est_enable && ctrl.state == 4'd2);
    release ctrl.converged;
    release ctrl.failed;
    wait_for_lock(2000, cycles);
    bus_write(4'd4, 16'h0002);

    // lock that never comes: the ring at half speed cannot reach N = 20's 1000 MHz on band 31
    scale = 0.5;
    bus_write(4'd0, 16'h0033);
    until_state_is(4'd2, 10);
    cycles = 0;
    while (ctrl.state != 4'd4 && cycles < 2000) begin
      @(negedge clk);
      cycles++;
    end
    bus_read(4'd4, data);
    check($sformatf("slow ring: search ends on band %0d, status 0x%04h with the slow end (bit 9) set", band, data),
          band == 5'd31 && data[9] && !data[10] && ctrl.state == 4'd4);
    cycles = 0;
    while (loss_of_lock !== 1'b1 && cycles < 2000) begin
      @(negedge clk);
      cycles++;
    end
    $display("  slow ring: loss of lock %0d cycles into tracking", cycles);
    check("slow ring: loss of lock within four windows of tracking (256 cycles)",
          loss_of_lock === 1'b1 && cycles <= 256 && lock === 1'b0);
    @(negedge clk);
    check("slow ring: the loss starts a band search", ctrl.state == 4'd2);
    relocks = 0;
    wrong = 0;
    repeat (5000) begin
      @(negedge clk);
      if (ctrl.detector.loss) relocks++;
      if (lock !== 1'b0) wrong++;
    end
    bus_read(4'd4, data);
    $display("  slow ring: %0d more losses in 5000 cycles", relocks);
    check("slow ring: relock after relock for 100 us, never a lock, end flag and loss still set",
          relocks >= 4 && wrong == 0 && data[9] && data[1]);

    // a ring three times too fast ends on band 0
    scale = 3.0;
    until_state_is(4'd3, 2000);
    until_state_is(4'd2, 2000);
    until_state_is(4'd3, 2000);
    check($sformatf("fast ring: acquisition starts from the low integral (%0d codes one cycle in)",
                    ctrl.core.filter.integral[23:16]),
          ctrl.core.filter.integral[23:16] >= 8'd60 && ctrl.core.filter.integral[23:16] <= 8'd68);
    bus_read(4'd4, data);
    check($sformatf("fast ring: search ends on band %0d, status 0x%04h with the fast end (bit 10) set", band, data),
          band == 5'd0 && data[10] && !data[9]);

    // both flags follow the next search; manual band hides them
    scale = 1.0;
    wait_for_lock(5000, cycles);
    bus_read(4'd4, data);
    check("ring back: lock, both end flags clear", lock === 1'b1 && !data[9] && !data[10]);
    scale = 0.5;
    bus_write(4'd0, 16'h0033);
    until_state_is(4'd2, 10);
    until_state_is(4'd4, 2000);
    bus_write(4'd0, 16'h002B);
    bus_read(4'd4, data);
    check("manual band: end flags read 0", !data[9] && !data[10]);
    bus_write(4'd0, 16'h0023);
    bus_read(4'd4, data);
    check("manual band cleared: slow end shown again", data[9]);
    scale = 1.0;
    wait_for_lock(5000, cycles);
    check("ring back again: lock", lock === 1'b1);

    // A ring that stays stopped through bias start: the time-out starts band search and sets status
    // bit 11. The search before ended slow, and bias start still counts at code 128.
    scale = 0.5;
    bus_write(4'd0, 16'h0033);
    until_state_is(4'd2, 10);
    until_state_is(4'd4, 2000);
    ring_held = 1'b1;
    bus_write(4'd0, 16'h0022);
    bus_write(4'd0, 16'h0023);
    until_state_is(4'd1, 10);
    cycles = 0;
    wrong = 0;
    code_sum = 0;
    while (ctrl.state == 4'd1 && cycles < 2000) begin
      @(negedge clk);
      cycles++;
      code_sum += code;
      if (code < 8'd126 || code > 8'd130) wrong++;
    end
    bus_read(4'd4, data);
    check($sformatf("ring held: bias start times out after %0d cycles, status 0x%04h with bit 11 set", cycles, data),
          cycles == 512 && data[11] && ctrl.state == 4'd2);
    // the 2-code step dithers the code around 128.0
    check($sformatf("ring held: code 128 +-2, mean %.2f, through bias start after a search that ended slow",
                    real'(code_sum) / cycles), wrong == 0 && code_sum > 127.5 * cycles && code_sum < 128.5 * cycles);
    ring_held = 1'b0;
    scale = 1.0;
    wait_for_lock(5000, cycles);
    bus_read(4'd4, data);
    check("ring released: lock, bit 11 kept until the next bias start", lock === 1'b1 && data[11]);
    bus_write(4'd0, 16'h0022);
    bus_write(4'd0, 16'h0023);
    wait_for_lock(5000, cycles);
    bus_read(4'd4, data);
    check($sformatf("next cold start: bias start of %0d cycles, bit 11 clear", state_entered[2] - state_entered[1]),
          lock === 1'b1 && !data[11] && state_entered[2] - state_entered[1] == 192);

    tally();
    $finish;
  end

  task automatic until_state_is(input logic [3:0] wanted, input int limit);
    int waited = 0;
    while (ctrl.state != wanted && waited < limit) begin
      @(negedge clk);
      waited++;
    end
  endtask

endmodule
