// Reset test of pll_ctrl: no output bit may be x or z from 1 ns into reset on
`timescale 1ns/1ps

module reset_tb;

  logic clk = 1'b0;
  always #10 clk = ~clk;

  // divider clock near 50 MHz, unrelated to the reference
  logic div_clk = 1'b0;
  always #9.93 div_clk = ~div_clk;

  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic        bus_en = 1'b0, bus_we = 1'b0;
  logic [3:0]  bus_addr = 4'd0;
  logic [15:0] bus_wdata = 16'd0;
  logic [15:0] bus_rdata;
  logic [7:0]  code;
  logic [4:0]  band, n_div;
  logic        bias_en, lock, loss_of_lock;

  pll_ctrl ctrl (
    .clk, .rst_n, .early, .div_clk,
    .bus_en, .bus_we, .bus_addr, .bus_wdata, .bus_rdata,
    .code, .band, .n_div, .bias_en, .lock, .loss_of_lock
  );

  logic [36:0] outputs, unknown;
  assign outputs = {bus_rdata, code, band, n_div, bias_en, lock, loss_of_lock};

  // a known, busy detector sequence and a read of every register in turn
  logic [15:0] lfsr = 16'hACE1;

  int sampled = 0;

  initial begin
    unknown = '0;

    // reset asserted from a running clock, released on a falling edge
    #35 rst_n = 1'b0;
    #105 rst_n = 1'b1;

    fork
      begin
        repeat (600) begin
          @(negedge clk);
          lfsr  = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
          early = lfsr[0];
        end
      end
      begin
        for (int k = 0; k < 300; k++) begin
          @(negedge clk);
          bus_en   = 1'b1;
          bus_we   = 1'b0;
          bus_addr = 4'(k % 10);
          @(negedge clk);
          bus_en = 1'b0;
        end
      end
    join_none
  end

  // every bit, on every clock phase from 1 ns into reset on
  initial begin
    #36;
    repeat (1200) begin
      #5;
      for (int i = 0; i < 37; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
      sampled++;
      #5;
    end
    $display("samples = %0d", sampled);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
