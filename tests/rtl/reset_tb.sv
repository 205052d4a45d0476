// Reset test of pll_core: no output bit may be x or z after reset
`timescale 1ns/1ps

module reset_tb;

  logic clk = 1'b0;
  always #10 clk = ~clk;

  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic        est_enable = 1'b0;
  logic [7:0]  code;
  logic [4:0]  band;
  logic [15:0] g;
  logic        converged, failed;

  pll_core core (
    .clk, .rst_n, .early,
    .band_preset     (5'd19),
    .integral_preset (24'h64_4000),
    .g_preset        (16'd4096),
    .beta            (16'd7864),
    .alpha           (16'd246),
    .step            (2'd1),
    .est_enable,
    .freeze          (1'b0),
    .code, .band, .g, .converged, .failed
  );

  logic [30:0] outputs, unknown;
  assign outputs = {code, band, g, converged, failed};

  // a known, busy detector sequence
  logic [15:0] lfsr = 16'hACE1;

  int sampled = 0;

  initial begin
    unknown = '0;

    // reset asserted from a running clock, then released
    #35 rst_n = 1'b0;
    #100 rst_n = 1'b1;

    fork
      begin
        repeat (600) begin
          @(negedge clk);
          lfsr  = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
          early = lfsr[0];
        end
      end
      begin
        repeat (100) @(negedge clk);
        est_enable = 1'b1;
      end
    join_none
  end

  // every bit, on every clock phase from 1 ns into reset on
  initial begin
    #36;
    repeat (1200) begin
      #5;
      for (int i = 0; i < 31; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
      sampled++;
      #5;
    end
    $display("samples = %0d", sampled);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
