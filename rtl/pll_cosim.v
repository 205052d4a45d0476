// pll_core for ngspice's d_cosim; presets are plain integers, set with Verilator's -G
//
// vlnggen reorders separate ports, so the wrapper has exactly one input vector and one output
// vector. Bit order follows the d_cosim instance, first net on the most significant bit:
// inputs [clk early rst_n], outputs [code7 .. code0 band4 .. band0].
module pll_cosim #(
  parameter integer INTEGRAL_PRESET = 8388608,
  parameter integer G_PRESET        = 4096,
  parameter integer BETA            = 7864,
  parameter integer ALPHA           = 246,
  parameter integer STEP            = 0,
  parameter integer EST_ENABLE      = 0,
  parameter integer FREEZE          = 0,
  parameter integer BAND_PRESET     = 16
) (
  input  wire [2:0]  digital_in,
  output wire [12:0] digital_out
);

  wire [7:0]  code;
  wire [4:0]  band;
  wire [15:0] g;
  wire        converged, failed, integral_railed;

  pll_core #(.G_RESET(G_PRESET[15:0]), .BETA_RESET(BETA[15:0]), .ALPHA_RESET(ALPHA[15:0])) core (
    .clk             (digital_in[2]),
    .early           (digital_in[1]),
    .rst_n           (digital_in[0]),
    .band_preset     (BAND_PRESET[4:0]),
    .integral_preset (INTEGRAL_PRESET[23:0]),
    .g_preset        (G_PRESET[15:0]),
    .beta            (BETA[15:0]),
    .alpha           (ALPHA[15:0]),
    .step            (STEP[1:0]),
    .est_enable      (EST_ENABLE[0]),
    .freeze          (FREEZE[0]),
    .integral_load   (1'b0),
    .integral_value  (24'd0),
    .gear            (4'd0),
    .reload          (1'b0),
    .code            (code),
    .band            (band),
    .g               (g),
    .converged       (converged),
    .failed          (failed),
    .integral_railed (integral_railed)
  );

  assign digital_out = {code, band};

  // not used by the analog deck
  wire unused = &{1'b0, g, converged, failed, integral_railed};

endmodule
