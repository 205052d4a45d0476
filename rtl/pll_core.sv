// Loop logic of the clock generator on the reference clock: PI filter, delta-sigma and gain estimator.
// The detector bit sampled at a rising edge passes through the loop filter and the modulator into
// the code register at that same edge, and the DAC takes the code on the falling edge. The integral
// path is loaded from integral_preset through reset and the first cycle after, and the code reads
// the preset's integer part until then. Later loads come through integral_load and integral_value
// without a reset, so the taps, g and 1/g are kept. The reset parameters must equal the presets
// that the loop starts with, so that 1/g and the steps are right from reset.
module pll_core #(
  parameter int          TAPS        = 8,
  parameter int          LAG         = 1,
  parameter logic [15:0] G_RESET     = 16'd4096,
  parameter logic [15:0] BETA_RESET  = 16'd7864,
  parameter logic [15:0] ALPHA_RESET = 16'd246
) (
  input  logic        clk, rst_n,
  input  logic        early,
  input  logic [4:0]  band_preset,
  input  logic [23:0] integral_preset,
  input  logic [15:0] g_preset,
  input  logic [15:0] beta, alpha,
  input  logic [1:0]  step,
  input  logic        est_enable, freeze,
  input  logic        integral_load,
  input  logic [23:0] integral_value,
  input  logic [3:0]  gear,
  input  logic        reload,
  output logic [7:0]  code,
  output logic [4:0]  band,
  output logic [15:0] g,
  output logic        converged, failed,
  output logic        integral_railed
);

  logic loading;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      loading <= 1'b1;
    else
      loading <= 1'b0;

  logic [15:0]        g_inv;
  logic               g_inv_updated;
  logic [23:0]        word, integral;
  logic [7:0]         modulator_code;
  logic signed [23:0] s;

  localparam logic [15:0] GInvReset = (G_RESET <= 16'd256) ? 16'hFFFF : 16'((32'd1 << 24) / 32'(G_RESET));

  loop_filter #(.BETA_RESET(BETA_RESET), .ALPHA_RESET(ALPHA_RESET), .G_INV_RESET(GInvReset)) filter (
    .clk, .rst_n,
    .load     (loading || integral_load),
    .preset   (loading ? integral_preset : integral_value),
    .early,
    .beta, .alpha, .g_inv,
    .gear,
    .restart  (g_inv_updated),
    .word, .integral
  );

  dsm modulator (
    .clk, .rst_n,
    .word, .step,
    .code     (modulator_code),
    .s
  );

  assign code = loading ? integral_preset[23:16] : modulator_code;
  assign band = band_preset;
  assign integral_railed = integral == '0 || integral == '1;

  gain_lms #(.TAPS(TAPS), .LAG(LAG), .G_RESET(G_RESET)) estimator (
    .clk, .rst_n,
    .enable   (est_enable),
    .freeze,
    .reload,
    .early,
    .code,
    .integral,
    .s,
    .g_preset,
    .g, .g_inv, .g_inv_updated,
    .converged, .failed
  );

endmodule
