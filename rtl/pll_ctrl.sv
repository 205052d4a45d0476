// Logic top of the clock generator: register bus, sequencer, band search, lock detection and the
// loop datapath (pll_core). Every register's reset value equals the reset parameter that pll_core
// is built with, so the loop gain is right from the first edge. The bus is synchronous to the
// reference and a read returns its data registered, the cycle after bus_en with bus_we low.
module pll_ctrl #(
  parameter int TAPS = 8,                 // 1 for the model's one-tap build
  parameter int LAG  = 1
) (
  input  logic        clk,                // reference, 50 MHz
  input  logic        rst_n,              // asynchronous assert; released on a falling reference edge
  input  logic        early,              // detector decision from the falling-edge retiming flop
  input  logic        div_clk,            // divider output, second clock (at most 125 MHz), frequency count only
  input  logic        bus_en, bus_we,     // register bus, synchronous to clk
  input  logic [3:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,          // registered: valid the cycle after bus_en with bus_we low
  output logic [7:0]  code,               // to the DAC's falling-edge register
  output logic [4:0]  band,
  output logic [4:0]  n_div,              // divider ratio in use (always 12..20)
  output logic        bias_en,
  output logic        lock, loss_of_lock  // loss_of_lock is the sticky status bit
);

  // Quantizer step from reset: 0 is 1 code, 1 is 2 codes, 2 is 4 codes. One step serves
  // training and tracking.
  localparam logic [1:0]  STEP_RESET = 2'd0;

  localparam logic [4:0]  NReset       = 5'd16;
  localparam logic [15:0] BetaReset    = 16'd7864;
  localparam logic [15:0] AlphaReset   = 16'd246;
  localparam logic [4:0]  BandReset    = 5'd16;
  localparam logic [15:0] GPresetReset = 16'd4096;
  localparam logic [23:0] IntegralMid  = 24'h80_0000;
  // acquisition starts here after a search that ended on an end band short of the target
  localparam logic [23:0] IntegralHigh = 24'hC0_0000;
  localparam logic [23:0] IntegralLow  = 24'h40_0000;

  localparam logic [3:0] AddrControl = 4'd0, AddrN = 4'd1, AddrBeta = 4'd2, AddrAlpha = 4'd3,
                         AddrStatus = 4'd4, AddrBand = 4'd5, AddrCode = 4'd6, AddrG = 4'd7,
                         AddrGPreset = 4'd8;

  // registers
  logic        enable, estimator_enable, freeze, manual_band;
  logic [1:0]  step;
  logic [15:0] beta, alpha, g_preset;
  logic [4:0]  band_written;
  logic        n_error;
  logic        relock_request, reload_request;

  logic        write;
  logic        n_legal;
  logic [3:0]  state;
  logic        lost;
  logic [15:0] g;
  logic        converged, failed;
  logic [4:0]  band_in_use;
  logic        estimator_running, converged_shown;
  logic        searched_slow_end, searched_fast_end;
  logic        bias_timed_out;

  assign write   = bus_en && bus_we;
  assign n_legal = bus_wdata[4:0] >= 5'd12 && bus_wdata[4:0] <= 5'd20 && bus_wdata[15:5] == '0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable           <= 1'b1;
      estimator_enable <= 1'b1;
      freeze           <= 1'b0;
      manual_band      <= 1'b0;
      step             <= STEP_RESET;
      n_div            <= NReset;
      beta             <= BetaReset;
      alpha            <= AlphaReset;
      band_written     <= BandReset;
      g_preset         <= GPresetReset;
      n_error          <= 1'b0;
      loss_of_lock     <= 1'b0;
      relock_request   <= 1'b0;
      reload_request   <= 1'b0;
    end else begin
      relock_request <= 1'b0;
      reload_request <= 1'b0;

      // sticky status, write 1 to clear; a new event wins over the clear
      if (write && bus_addr == AddrStatus) begin
        if (bus_wdata[1]) loss_of_lock <= 1'b0;
        if (bus_wdata[8]) n_error <= 1'b0;
      end
      if (lost)
        loss_of_lock <= 1'b1;

      if (write)
        case (bus_addr)
          AddrControl: begin
            enable           <= bus_wdata[0];
            estimator_enable <= bus_wdata[1];
            freeze           <= bus_wdata[2];
            manual_band      <= bus_wdata[3];
            relock_request   <= bus_wdata[4];
            step             <= bus_wdata[6:5];
            reload_request   <= bus_wdata[7];
          end
          AddrN:
            if (!n_legal)
              n_error <= 1'b1;
            else if (bus_wdata[4:0] != n_div) begin
              n_div          <= bus_wdata[4:0];
              relock_request <= 1'b1;
            end
          AddrBeta:    beta         <= bus_wdata;
          AddrAlpha:   alpha        <= bus_wdata;
          AddrBand:    band_written <= bus_wdata[4:0];
          AddrGPreset: g_preset     <= bus_wdata;
          default: ;
        endcase
    end

  // read data
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      bus_rdata <= '0;
    else if (bus_en && !bus_we)
      case (bus_addr)
        AddrControl: bus_rdata <= {9'd0, step, 1'b0, manual_band, freeze, estimator_enable, enable};
        AddrN:       bus_rdata <= {11'd0, n_div};
        AddrBeta:    bus_rdata <= beta;
        AddrAlpha:   bus_rdata <= alpha;
        AddrStatus:  bus_rdata <= {4'd0, bias_timed_out, searched_fast_end && !manual_band,
                                   searched_slow_end && !manual_band, n_error, state, failed, converged_shown,
                                   loss_of_lock, lock};
        AddrBand:    bus_rdata <= {11'd0, band_in_use};
        AddrCode:    bus_rdata <= {8'd0, code};
        AddrG:       bus_rdata <= g;
        AddrGPreset: bus_rdata <= g_preset;
        default:     bus_rdata <= '0;
      endcase

  // frequency count, band search, lock and sequence
  logic [9:0] count;
  logic [4:0] band_searched;
  logic       search_start, search_done, slow_end, fast_end;
  logic       integral_load, lock_enable, estimating;
  logic [3:0] gear;
  logic       early_extended, integral_railed;

  freq_count #(.WIDTH(10)) counter (
    .clk, .rst_n, .div_clk,
    .count
  );

  band_search #(.WIDTH(10)) search (
    .clk, .rst_n,
    .start  (search_start),
    .count,
    .band   (band_searched),
    .done   (search_done),
    .slow_end,
    .fast_end
  );

  lock_detect #(.WIDTH(10)) detector (
    .clk, .rst_n,
    .enable (lock_enable),
    .early,
    .code,
    .count,
    .lock,
    .loss   (lost)
  );

  sequencer sequence_control (
    .clk, .rst_n,
    .enable,
    .relock      (relock_request),
    .manual_band,
    .search_done,
    .lock,
    .loss        (lost),
    .count,
    .state,
    .bias_timed_out,
    .bias_en,
    .search_start,
    .integral_load,
    .gear,
    .lock_enable,
    .estimating
  );

  assign band_in_use = manual_band ? band_written : band_searched;

  // whole slipped cycles turn the detector's decision during acquisition (state 3)
  cycle_slip #(.WIDTH(10)) slips (
    .clk, .rst_n,
    .enable (state == 4'd3),
    .count,
    .integral_railed,
    .early,
    .early_extended
  );

  // End of the last band search, kept from its done to the next done. band_search clears its own
  // flags at a start, and the integral's load value must follow those.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      searched_slow_end <= 1'b0;
      searched_fast_end <= 1'b0;
    end else if (search_done) begin
      searched_slow_end <= slow_end;
      searched_fast_end <= fast_end;
    end

  // The end flags set the integral's start only in band search (state 2). Bias start must count
  // the ring at code 128 even after a search that ended on an end band.
  logic [23:0] integral_start;

  assign integral_start = state != 4'd2 || manual_band ? IntegralMid :
                          slow_end ? IntegralHigh : fast_end ? IntegralLow : IntegralMid;

  // The estimator keeps its converged flag while its enable is low, through a relock and for 2048
  // cycles after the new lock, and clears it only on the edge after the enable rises. Status shows
  // the flag from the second cycle of a run, or a relock would show the old flag for one cycle.
  logic estimator_was_running;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      estimator_was_running <= 1'b0;
    else
      estimator_was_running <= estimator_running;

  assign estimator_running = estimator_enable && estimating;
  assign converged_shown   = converged && estimator_running && estimator_was_running && !failed;

  // Loop datapath. The estimator runs once lock is seen with its enable bit set, and while that
  // bit is clear the taps follow g preset.
  pll_core #(
    .TAPS        (TAPS),
    .LAG         (LAG),
    .G_RESET     (GPresetReset),
    .BETA_RESET  (BetaReset),
    .ALPHA_RESET (AlphaReset)
  ) core (
    .clk, .rst_n,
    .early           (early_extended),
    .band_preset     (band_in_use),
    .integral_preset (IntegralMid),
    .g_preset,
    .beta, .alpha,
    .step,
    .est_enable      (estimator_running),
    .freeze,
    .integral_load,
    .integral_value  (integral_start),
    .gear,
    .reload          (reload_request || !estimator_enable),
    .code,
    .band,
    .g,
    .converged, .failed,
    .integral_railed
  );

endmodule
