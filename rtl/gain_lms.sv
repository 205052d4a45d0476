// Loop-gain estimator in instrumental-variable form. X, the running sum of code - integral, and
// the detector sign e pass through the same second-order high-pass, an adaptive FIR on X predicts
// -e, and g is the sum of the FIR's taps. The taps train fast along two fixed shapes, the loop's
// mean response and its stretch from the slow to the fast corner, and slowly tap by tap, each with
// the modulator's s at the tap's lag as the instrument. The fast step halves as the training ages,
// freeze holds taps, g and 1/g, and a serial divider refreshes 1/g every 32 cycles.
module gain_lms #(
  parameter int          TAPS    = 8,
  parameter int          LAG     = 1,
  parameter logic [15:0] G_RESET = 16'd4096
) (
  input  logic        clk, rst_n,
  input  logic        enable,
  input  logic        freeze,
  input  logic        reload,
  input  logic        early,
  input  logic [7:0]  code,
  input  logic [23:0] integral,
  input  logic signed [23:0] s,
  input  logic [15:0] g_preset,
  output logic [15:0] g,
  output logic [15:0] g_inv,
  output logic        g_inv_updated,
  output logic        converged, failed
);

  // The fast step is 2^-9 for the first 2^FirstGearBits cycles and halves each time the training
  // age doubles, down to 2^-13. The tap-by-tap step is 2^-14 throughout, which is the taps' LSB for
  // p with 3 fraction bits times s with 6. A build without the fast path (the one-tap build) runs
  // the tap-by-tap update on the ladder 2^-7 to 2^-11 instead.
  localparam bit Shaped        = TAPS == 8 && LAG == 1;
  localparam int HighPassShift = 8;
  localparam int Gears         = 4;
  localparam int FirstGearBits = 13;
  localparam int TapFraction   = 23;
  localparam int AgeWidth      = FirstGearBits + Gears;
  localparam int TapWidth      = TapFraction + 5;
  localparam int CoefficientShift = TapFraction - 7;
  localparam int Depth         = LAG + TAPS + 2;
  localparam int SumWidth      = TapWidth + $clog2(TAPS) + 1;

  // Convergence is judged at the final step size only: g must move by at most g/64 in each of four
  // windows of 4096 cycles in a row. The taps' own update at 2^-14 is far slower than these windows,
  // so the flag can rise while g still creeps towards G.
  localparam int WindowBits      = 12;
  localparam int StableWindows   = 4;
  localparam int StableShift     = 6;

  localparam logic [15:0] GInvReset = (G_RESET <= 16'd256) ? 16'hFFFF : 16'((32'd1 << 24) / 32'(G_RESET));

  // The top rail sits one coefficient LSB under the largest value, so that rounding a tap for the FIR
  // cannot wrap.
  localparam logic signed [TapWidth-1:0] TapMax = {1'b0, {(TapWidth-1-CoefficientShift){1'b1}}, {CoefficientShift{1'b0}}};
  localparam logic signed [TapWidth-1:0] TapMin = {1'b1, {(TapWidth-1){1'b0}}};

  // Share of g_preset in each tap without the fast path, in sixteenths, spread over lags 2 to 7.
  // Lags outside the FIR fold into its first or last tap, so the shares always add up to one.
  function automatic int preset_sixteenths(input int tap);
    int lag_sixteenths[8] = '{0, 0, 4, 5, 3, 2, 1, 1};
    int total = 0;
    for (int lag = 0; lag < 8; lag++) begin
      int index = lag - LAG;
      if (index < 0) index = 0;
      if (index > TAPS - 1) index = TAPS - 1;
      if (index == tap) total += lag_sixteenths[lag];
    end
    return total;
  endfunction

  // Fast-path shapes over taps 0 to 7, in 64ths: the mean of the loop's normalised response at tt,
  // ss_hot and ff_cold, which adds up to one and also spreads g preset, and the stretch from
  // ss_hot to ff_cold, which adds up to zero.
  function automatic int shape_weight(input int tap);
    int weights[8] = '{2, 25, 22, 11, 4, 1, 0, -1};
    int weight = 0;
    for (int index = 0; index < 8; index++)
      if (index == tap) weight = weights[index];
    return weight;
  endfunction

  function automatic int stretch_weight(input int tap);
    int weights[8] = '{2, 14, 1, -6, -5, -3, -2, -1};
    int weight = 0;
    for (int index = 0; index < 8; index++)
      if (index == tap) weight = weights[index];
    return weight;
  endfunction

  // Instrument weights of the two fast coefficients, in eighths. They are the shapes times the
  // inverse of the shapes' Gram matrix under the instrument's correlation (tridiagonal 2, -1),
  // so that each coefficient trains at the same rate and apart from the other.
  function automatic int shape_instrument_weight(input int tap);
    int weights[8] = '{0, 16, 32, 26, 14, 6, 3, 0};
    int weight = 0;
    for (int index = 0; index < 8; index++)
      if (index == tap) weight = weights[index];
    return weight;
  endfunction

  function automatic int stretch_instrument_weight(input int tap);
    int weights[8] = '{3, 2, -31, -35, -21, -10, -6, -1};
    int weight = 0;
    for (int index = 0; index < 8; index++)
      if (index == tap) weight = weights[index];
    return weight;
  endfunction

  // Input register. early arrives from the falling-edge retiming flop, half a cycle before this
  // edge, so it goes straight into a flop and the high-pass adds start from registers; code,
  // integral and s wait with it to stay aligned.
  logic               early_held;
  logic signed [24:0] deviation;
  logic signed [23:0] s_held;
  logic signed [17:0] sign_now;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      early_held <= 1'b0;
      deviation  <= '0;
      s_held     <= '0;
    end else begin
      early_held <= early;
      deviation  <= $signed({1'b0, code, 16'd0}) - $signed({1'b0, integral});
      s_held     <= s;
    end

  assign sign_now = early_held ? -18'sd65536 : 18'sd65536;

  // X high-pass: X is never formed. The first section integrates code - integral with a leak, and
  // the second takes its difference with the same leak, which gives (1 - z^-1)^2 / (1 - a z^-1)^2 on X.
  // e high-pass: two leaky differences on the sign.
  logic signed [35:0] x_leaky, x_filtered;
  logic signed [31:0] e_leaky, e_filtered;
  logic signed [17:0] sign_last;
  logic signed [35:0] x_leaky_next, x_filtered_next;
  logic signed [31:0] e_leaky_next, e_filtered_next;

  always_comb begin
    x_leaky_next    = x_leaky - (x_leaky >>> HighPassShift) + 36'(deviation);
    x_filtered_next = x_filtered - (x_filtered >>> HighPassShift) + 36'(deviation)
                      - (x_leaky >>> HighPassShift);
    e_leaky_next    = e_leaky - (e_leaky >>> HighPassShift) + 32'(sign_now) - 32'(sign_last);
    e_filtered_next = e_filtered - (e_filtered >>> HighPassShift) + 32'(sign_now) - 32'(sign_last)
                      - (e_leaky >>> HighPassShift);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      x_leaky    <= '0;
      x_filtered <= '0;
      e_leaky    <= '0;
      e_filtered <= '0;
      sign_last  <= 18'sd65536;
    end else begin
      x_leaky    <= x_leaky_next;
      x_filtered <= x_filtered_next;
      e_leaky    <= e_leaky_next;
      e_filtered <= e_filtered_next;
      sign_last  <= sign_now;
    end

  // Regressor and instrument histories, rounded and saturated: Xf in eighths of a code to +-16
  // codes, s with 6 fraction bits to +-8 codes. s is kept this fine on purpose: cut to eighths it
  // left g scattering about half as much again about G in the model. Rounding rather than
  // truncation matters, because a truncated s has a mean of half a bit, which meets the mean of p
  // while the lock code drifts and pulls every tap the same way. Entry j holds the sample from j
  // cycles back, so entry LAG + i meets tap i when the products are formed.
  function automatic logic signed [7:0] regressor_of(input logic signed [35:0] value);
    logic signed [23:0] scaled;
    scaled = 24'((value + 36'sd4096) >>> 13);
    if (scaled > 24'sd127)
      return 8'sh7F;
    else if (scaled < -24'sd128)
      return 8'sh80;
    else
      return scaled[7:0];
  endfunction

  function automatic logic signed [9:0] instrument_of(input logic signed [23:0] value);
    logic signed [13:0] scaled;
    scaled = 14'((25'(value) + 25'sd512) >>> 10);
    if (scaled > 14'sd511)
      return 10'sh1FF;
    else if (scaled < -14'sd512)
      return 10'sh200;
    else
      return scaled[9:0];
  endfunction

  logic signed [7:0] regressor [Depth];
  logic signed [9:0] instrument [Depth];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int j = 0; j < Depth; j++) begin
        regressor[j]  <= '0;
        instrument[j] <= '0;
      end
    end else begin
      regressor[0]  <= regressor_of(x_filtered_next);
      instrument[0] <= instrument_of(s_held);
      for (int j = 1; j < Depth; j++) begin
        regressor[j]  <= regressor[j-1];
        instrument[j] <= instrument[j-1];
      end
    end

  // taps
  logic signed [TapWidth-1:0] taps [TAPS];

  // FIR products, registered before their sum. Each tap is used rounded to 7 fraction bits, so each
  // product carries 10. The high-passed sign waits in the same stage.
  logic signed [11:0] coefficient [TAPS];
  logic signed [19:0] term [TAPS];
  logic signed [19:0] term_held [TAPS];
  logic signed [21:0] sign_held;

  always_comb
    for (int i = 0; i < TAPS; i++) begin
      coefficient[i] = 12'((taps[i] + (TapWidth)'(1 <<< (CoefficientShift - 1))) >>> CoefficientShift);
      term[i]        = coefficient[i] * regressor[LAG+i];
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < TAPS; i++)
        term_held[i] <= '0;
      sign_held <= '0;
    end else begin
      for (int i = 0; i < TAPS; i++)
        term_held[i] <= term[i];
      sign_held <= 22'((e_filtered + 32'sd32) >>> 6);
    end

  // Prediction error p = sum g_i Xf[k-LAG-i] + ef[k] with 3 fraction bits, saturated to +-8
  logic signed [24:0] prediction_sum;
  logic signed [6:0]  prediction_error;
  logic signed [6:0]  prediction_next;

  always_comb begin
    prediction_sum = 25'(sign_held);
    for (int i = 0; i < TAPS; i++)
      prediction_sum += 25'(term_held[i]);
    prediction_sum = (prediction_sum + 25'sd64) >>> 7;
    if (prediction_sum > 25'sd63)
      prediction_next = 7'sd63;
    else if (prediction_sum < -25'sd64)
      prediction_next = -7'sd64;
    else
      prediction_next = 7'(prediction_sum);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      prediction_error <= '0;
    else
      prediction_error <= prediction_next;

  // enable edge, training age and gear: the fast step is 2^(boost - 13)
  logic        enable_last, freeze_last, trained, adapting, restart, following_preset;
  logic [AgeWidth-1:0] age;
  logic [2:0]          boost;

  assign following_preset = reload || failed || (!trained && !enable);
  assign adapting = enable && !freeze && !failed && !reload;
  assign restart  = (enable && !enable_last) || (freeze_last && !freeze) || reload;

  always_comb begin
    boost = 3'(Gears);
    for (int gear = 0; gear < Gears; gear++)
      if (age[FirstGearBits+gear]) boost = 3'(Gears - 1 - gear);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable_last <= 1'b0;
      freeze_last <= 1'b0;
      trained     <= 1'b0;
      age         <= '0;
    end else begin
      enable_last <= enable;
      freeze_last <= freeze;
      if (enable)
        trained <= 1'b1;
      if (restart)
        age <= '0;
      else if (adapting && !age[AgeWidth-1])
        age <= age + 1'b1;
    end

  // Fast instruments: s weighted over the taps' lags, in the instrument's format. They are formed
  // from entries LAG + i + 1, which are LAG + i + 2 when they meet p, and their products with p are
  // registered once more, so the fast path acts one cycle after the tap-by-tap path.
  function automatic logic signed [9:0] instrument_from_eighths(input logic signed [17:0] value);
    logic signed [17:0] scaled;
    scaled = (value + 18'sd4) >>> 3;
    if (scaled > 18'sd511)
      return 10'sh1FF;
    else if (scaled < -18'sd512)
      return 10'sh200;
    else
      return scaled[9:0];
  endfunction

  logic signed [17:0] shape_sum, stretch_sum;
  logic signed [9:0]  shape_instrument, stretch_instrument;
  logic signed [16:0] shape_product, stretch_product;

  always_comb begin
    shape_sum   = '0;
    stretch_sum = '0;
    for (int i = 0; i < TAPS; i++) begin
      shape_sum   += 18'(32'(instrument[LAG+i+1]) * shape_instrument_weight(i));
      stretch_sum += 18'(32'(instrument[LAG+i+1]) * stretch_instrument_weight(i));
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      shape_instrument   <= '0;
      stretch_instrument <= '0;
      shape_product      <= '0;
      stretch_product    <= '0;
    end else if (Shaped) begin
      shape_instrument   <= instrument_from_eighths(shape_sum);
      stretch_instrument <= instrument_from_eighths(stretch_sum);
      shape_product      <= prediction_error * shape_instrument;
      stretch_product    <= prediction_error * stretch_instrument;
    end

  // Tap update, two cycles behind the FIR products: the instrument entry LAG + i + 2 is the one that
  // was at LAG + i when they were formed. The fast term is in 2^-15 and moves by 2^-(18 - boost),
  // rounded, into the taps' 23 fraction bits.
  logic signed [TapWidth-1:0] taps_next [TAPS];
  logic                       tap_at_rail;

  always_comb begin
    tap_at_rail = 1'b0;
    for (int i = 0; i < TAPS; i++) begin
      logic signed [16:0]       product;
      logic signed [23:0]       fast;
      logic signed [TapWidth:0] step, moved;
      product = prediction_error * instrument[LAG+i+2];
      fast    = 24'(32'(shape_product) * shape_weight(i)) + 24'(32'(stretch_product) * stretch_weight(i));
      fast    = (fast + (24'sd16 >>> boost)) >>> (3'd5 - boost);
      if (Shaped)
        step = (TapWidth+1)'(product) + (TapWidth+1)'(fast);
      else
        step = (TapWidth+1)'(product) <<< (3'd3 + boost);
      moved = (TapWidth+1)'(taps[i]) - step;
      if (moved > (TapWidth+1)'(TapMax)) begin
        taps_next[i] = TapMax;
        tap_at_rail  = 1'b1;
      end else if (moved < (TapWidth+1)'(TapMin)) begin
        taps_next[i] = TapMin;
        tap_at_rail  = 1'b1;
      end else
        taps_next[i] = TapWidth'(moved);
    end
  end

  function automatic logic signed [TapWidth-1:0] preset_tap(input logic [15:0] preset, input int tap);
    if (Shaped)
      return TapWidth'($signed({1'b0, preset}) * shape_weight(tap)) <<< (TapFraction - 18);
    return TapWidth'({1'b0, preset} * 21'(preset_sixteenths(tap))) <<< (TapFraction - 16);
  endfunction

  // Reset loads the taps from the reset value of g preset, so g, the divisor and 1/g agree
  // from the first edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < TAPS; i++)
        taps[i] <= preset_tap(G_RESET, i);
    end else if (following_preset) begin
      for (int i = 0; i < TAPS; i++)
        taps[i] <= preset_tap(g_preset, i);
    end else if (adapting) begin
      for (int i = 0; i < TAPS; i++)
        taps[i] <= taps_next[i];
    end

  // g = sum of the taps, clamped to 4.12, straight from the tap registers so that it holds with them
  logic signed [SumWidth-1:0] tap_sum;
  logic                       g_at_rail;

  always_comb begin
    tap_sum = '0;
    for (int i = 0; i < TAPS; i++)
      tap_sum += SumWidth'(taps[i]);
    tap_sum = tap_sum >>> (TapFraction - 12);
    if (tap_sum > SumWidth'(65535))
      g = 16'hFFFF;
    else if (tap_sum < 0)
      g = 16'd0;
    else
      g = 16'(tap_sum);
    g_at_rail = (g <= 16'd256) || (g == 16'hFFFF);
  end

  // 1/g: 2^24 / g by restoring division, one quotient bit a cycle in slots 1 to 16 of 32.
  // A divisor of 256 or less would overflow 4.12, so it reads the largest code. Once the taps
  // have been loaded from g preset, a g that differs from the divisor starts a new division at
  // once, and its result is taken even under freeze.
  logic [4:0]  slot;
  logic [15:0] divisor, quotient;
  logic [16:0] remainder;
  logic [16:0] remainder_shifted;

  logic [15:0] g_inv_result;
  logic        refresh, stale;

  assign stale = following_preset ? g_preset != divisor : refresh && !adapting && g != divisor;

  assign remainder_shifted = remainder << 1;
  assign g_inv_result      = (divisor <= 16'd256) ? 16'hFFFF : quotient;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      slot      <= '0;
      divisor   <= G_RESET;
      quotient  <= '0;
      remainder <= '0;
      g_inv     <= GInvReset;
      g_inv_updated <= 1'b0;
      refresh   <= 1'b0;
    end else begin
      if (following_preset)
        refresh <= 1'b1;
      else if (slot == 5'd17 || adapting)
        refresh <= 1'b0;

      slot <= slot + 5'd1;
      g_inv_updated <= 1'b0;
      if (slot != 5'd0 && stale)
        slot <= 5'd0;
      else if (slot == 5'd0) begin
        divisor   <= g;
        quotient  <= '0;
        remainder <= 17'd256;
      end else if (slot <= 5'd16) begin
        if (remainder_shifted >= {1'b0, divisor}) begin
          remainder <= remainder_shifted - {1'b0, divisor};
          quotient  <= {quotient[14:0], 1'b1};
        end else begin
          remainder <= remainder_shifted;
          quotient  <= {quotient[14:0], 1'b0};
        end
      end else if (slot == 5'd17 && (!freeze || refresh)) begin
        g_inv         <= g_inv_result;
        g_inv_updated <= g_inv_result != g_inv;
      end
    end

  // Flags: converged at the final step size only, failed (held until the next restart) when g or
  // a tap reaches its rail while adapting. A failure clears converged.
  logic [WindowBits-1:0] window;
  logic [15:0]           g_checkpoint;
  logic [2:0]            stable_windows;
  logic [16:0]           g_change;
  logic                  final_gear;

  assign final_gear = age[AgeWidth-1];
  assign g_change   = (g >= g_checkpoint) ? {1'b0, g - g_checkpoint} : {1'b0, g_checkpoint - g};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window         <= '0;
      g_checkpoint   <= '0;
      stable_windows <= '0;
      converged      <= 1'b0;
      failed         <= 1'b0;
    end else if (restart) begin
      window         <= '0;
      g_checkpoint   <= g;
      stable_windows <= '0;
      converged      <= 1'b0;
      failed         <= 1'b0;
    end else if (adapting) begin
      if (!final_gear) begin
        window         <= '0;
        g_checkpoint   <= g;
        stable_windows <= '0;
      end else begin
        window <= window + 1'b1;
        if (window == '1) begin
          g_checkpoint <= g;
          if (g_change <= 17'(g_checkpoint >> StableShift)) begin
            if (stable_windows != 3'(StableWindows))
              stable_windows <= stable_windows + 3'd1;
          end else
            stable_windows <= '0;
        end
      end
      converged <= final_gear && stable_windows == 3'(StableWindows) && !g_at_rail && !tap_at_rail;
      if (g_at_rail || tap_at_rail)
        failed <= 1'b1;
    end else if (failed)
      converged <= 1'b0;

endmodule
