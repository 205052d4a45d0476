// Proportional-integral loop filter on the bang-bang detector's sign, normalised by 1/g.
// Each cycle the integral moves by alpha/g and the word sits beta/g beyond the new integral,
// both saturated to the DAC range, so the integral output belongs to the word of the same cycle.
// Both outcomes are formed from registers and the detector bit only selects one, because it
// arrives half a cycle before the edge. The steps come from a shift-add multiplier that runs
// over 16 cycles, so no multiplier sits in the loop path. Reset loads the steps and the finished
// products of the reset values of beta, alpha and 1/g, so the loop has its gain from the first edge.
// During acquisition both steps are shifted left by the gear, and restart begins a fresh product
// from the present operands, so that a new 1/g reaches the steps within 17 cycles.
module loop_filter #(
  parameter logic [15:0] BETA_RESET  = 16'd7864,
  parameter logic [15:0] ALPHA_RESET = 16'd246,
  parameter logic [15:0] G_INV_RESET = 16'd4096
) (
  input  logic        clk, rst_n,
  input  logic        load,
  input  logic [23:0] preset,
  input  logic        early,
  input  logic [15:0] beta, alpha,
  input  logic [15:0] g_inv,
  input  logic [3:0]  gear,
  input  logic        restart,
  output logic [23:0] word,
  output logic [23:0] integral
);

  // One shift-add step: the upper 17 bits hold the partial sum, the lower 16 the multiplier.
  function automatic logic [32:0] multiply_step(input logic [32:0] partial, input logic [15:0] multiplicand);
    logic [16:0] upper;
    upper = partial[32:16] + (partial[0] ? {1'b0, multiplicand} : 17'd0);
    multiply_step = {1'b0, upper, partial[15:1]};
  endfunction

  // serial products beta/g and alpha/g
  logic [3:0]  bit_index;
  logic        product_valid;
  logic [15:0] beta_held, alpha_held;
  logic [32:0] beta_partial, alpha_partial;
  logic [32:0] beta_next, alpha_next;
  logic [19:0] alpha_step;      // alpha/g, 4.16 codes
  logic [20:0] word_step;       // (alpha + beta)/g
  logic [19:0] alpha_step_next;
  logic [20:0] word_step_next;

  localparam logic [32:0] BetaProductReset  = 33'(BETA_RESET) * 33'(G_INV_RESET);
  localparam logic [32:0] AlphaProductReset = 33'(ALPHA_RESET) * 33'(G_INV_RESET);

  assign beta_next  = (bit_index == 4'd0) ? multiply_step({17'd0, g_inv}, beta)
                                           : multiply_step(beta_partial, beta_held);
  assign alpha_next = (bit_index == 4'd0) ? multiply_step({17'd0, g_inv}, alpha)
                                           : multiply_step(alpha_partial, alpha_held);

  logic capture;

  assign capture         = bit_index == 4'd0 && product_valid && !restart;
  assign alpha_step_next = capture ? alpha_partial[31:12] : alpha_step;
  assign word_step_next  = capture ? {1'b0, alpha_partial[31:12]} + {1'b0, beta_partial[31:12]} : word_step;

  // A restart discards the product under way, so no step is taken from it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bit_index     <= 4'd0;
      product_valid <= 1'b1;
      beta_held     <= BETA_RESET;
      alpha_held    <= ALPHA_RESET;
      beta_partial  <= BetaProductReset;
      alpha_partial <= AlphaProductReset;
      alpha_step    <= AlphaProductReset[31:12];
      word_step     <= {1'b0, AlphaProductReset[31:12]} + {1'b0, BetaProductReset[31:12]};
    end else if (restart) begin
      bit_index     <= 4'd0;
      product_valid <= 1'b0;
    end else begin
      bit_index     <= bit_index + 4'd1;
      beta_partial  <= beta_next;
      alpha_partial <= alpha_next;
      alpha_step    <= alpha_step_next;
      word_step     <= word_step_next;
      // 0.16 times 4.12 has 28 fraction bits, of which 16 are kept
      if (bit_index == 4'd0) begin
        beta_held     <= beta;
        alpha_held    <= alpha;
        product_valid <= 1'b1;
      end
    end
  end

  // Geared steps, registered with the steps themselves so that gear 0 changes no timing. Above
  // gear 0 the steps are those of g = 1.0, because a relock after calibration at a quiet corner
  // has g near 6, and steps divided by it would no longer reach the band search's residual.
  // A shifted step that leaves the 8.16 range saturates, which still drives the word to a rail.
  function automatic logic [23:0] geared(input logic [20:0] size, input logic [3:0] shift);
    logic [36:0] shifted;
    shifted = {16'd0, size} << shift;
    return (shifted[36:24] != 0) ? 24'hFF_FFFF : shifted[23:0];
  endfunction

  logic [23:0] alpha_geared, word_geared;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      alpha_geared <= 24'(AlphaProductReset[31:12]);
      word_geared  <= 24'({1'b0, AlphaProductReset[31:12]} + {1'b0, BetaProductReset[31:12]});
    end else if (gear != 4'd0) begin
      alpha_geared <= geared({5'd0, alpha}, gear);
      word_geared  <= geared({5'd0, alpha} + {5'd0, beta}, gear);
    end else begin
      alpha_geared <= geared({1'b0, alpha_step_next}, gear);
      word_geared  <= geared(word_step_next, gear);
    end

  // Both outcomes of the cycle. A step in one direction can only meet one rail, and
  // sat(sat(I + a) + b) equals sat(I + a + b) when a and b share a sign.
  logic [24:0] integral_up, word_up;
  logic [24:0] integral_down, word_down;
  logic [23:0] integral_if_late, integral_if_early, word_if_late, word_if_early;

  assign integral_up   = {1'b0, integral} + {1'b0, alpha_geared};
  assign integral_down = {1'b0, integral} - {1'b0, alpha_geared};
  assign word_up       = {1'b0, integral} + {1'b0, word_geared};
  assign word_down     = {1'b0, integral} - {1'b0, word_geared};

  assign integral_if_late  = load ? preset : integral_up[24]   ? 24'hFF_FFFF : integral_up[23:0];
  assign integral_if_early = load ? preset : integral_down[24] ? 24'd0       : integral_down[23:0];
  assign word_if_late      = load ? preset : word_up[24]       ? 24'hFF_FFFF : word_up[23:0];
  assign word_if_early     = load ? preset : word_down[24]     ? 24'd0       : word_down[23:0];

  assign word = early ? word_if_early : word_if_late;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      integral <= 24'd0;
    else
      integral <= early ? integral_if_early : integral_if_late;

endmodule
