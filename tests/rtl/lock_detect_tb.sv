// Unit checks of lock_detect: lock, loss, the count condition and giving up before lock, with windows aligned to enable
`timescale 1ns/1ps

module lock_detect_tb;

  `include "check.svh"

  logic clk = 1'b0;
  always #10 clk = ~clk;

  logic       rst_n = 1'b1;
  logic       enable = 1'b0;
  logic       early = 1'b0;
  logic [7:0] code = 8'd128;
  logic [9:0] count = '0;
  logic       lock, loss;

  lock_detect #(.WIDTH(10)) detector (.clk, .rst_n, .enable, .early, .code, .count, .lock, .loss);

  // The first window opens with enable, so the windows of the stimulus and of the detector agree.
  // Stimulus for one window of 64 cycles: detector pattern, divider edges in the window and code.
  // early alternates (0), holds high (1), or runs 32 high then 32 low, as in a beat (2).
  // losses counted before the present edge
  int losses = 0;
  always @(posedge clk) if (loss === 1'b1) losses++;

  task automatic window(input int pattern, input int edges, input logic [7:0] window_code,
                        input logic rail_all = 1'b1, input logic enable_window = 1'b1);
    for (int k = 0; k < 64; k++) begin
      @(negedge clk);
      enable = enable_window;
      case (pattern)
        0: early = k[0];
        1: early = 1'b1;
        default: early = (k < 32);
      endcase
      // edges spread over the window, the odd ones first
      count = count + ((k < edges - 64) ? 10'd2 : (k < edges) ? 10'd1 : 10'd0);
      code = (rail_all || k != 40) ? window_code : 8'd200;
    end
  endtask

  task automatic restart();
    @(negedge clk) enable = 1'b0;
    repeat (3) @(negedge clk);
    losses = 0;
  endtask

  initial begin
    #35 rst_n = 1'b0;
    #1 check("no lock in reset", lock === 1'b0 && loss === 1'b0);
    #104 rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // disabled: no lock whatever the inputs
    repeat (3) window(0, 64, 8'd128, 1'b1, 1'b0);
    check("disabled: no lock", lock === 1'b0);

    // clean lock after two windows, not after one
    restart();
    window(0, 64, 8'd128);
    @(posedge clk) #1;
    check("one good window: no lock yet", lock === 1'b0);
    window(0, 64, 8'd128);
    @(posedge clk) #1;
    check("two good windows: lock", lock === 1'b1 && losses == 0);
    repeat (4) window(0, 64, 8'd128);
    check("lock holds over four more good windows", lock === 1'b1 && losses == 0);

    // count errors while locked
    window(0, 63, 8'd128);
    @(posedge clk) #1;
    check("63 edges in a window: lock lost, one loss", lock === 1'b0 && loss === 1'b1 && losses == 0);
    restart();
    repeat (2) window(0, 64, 8'd128);
    window(0, 65, 8'd128);
    @(posedge clk) #1;
    check("65 edges in a window: lock lost, one loss", lock === 1'b0 && loss === 1'b1 && losses == 0);

    // count errors while waiting
    restart();
    window(0, 64, 8'd128);
    window(0, 65, 8'd128);
    window(0, 64, 8'd128);
    @(posedge clk) #1;
    check("64, 65, 64 edges: no lock", lock === 1'b0 && losses == 0);
    window(0, 64, 8'd128);
    @(posedge clk) #1;
    check("then 64 again: lock", lock === 1'b1);
    restart();
    repeat (3) window(0, 63, 8'd128);
    repeat (2) @(posedge clk);
    #1 check("63 edges in three windows: no lock, no loss", lock === 1'b0 && losses == 0);
    window(0, 63, 8'd128);
    repeat (2) @(posedge clk);
    #1 check("63 edges in a fourth window: loss, no lock", lock === 1'b0 && losses == 1);
    repeat (3) window(0, 63, 8'd128);
    repeat (2) @(posedge clk);
    #1 check("three more windows of 63 after the loss: no second loss yet", losses == 1);
    window(0, 63, 8'd128);
    repeat (2) @(posedge clk);
    #1 check("and a fourth: a second loss", losses == 2);

    // a beat: a small sum but 66 edges in every window (the divider 3% fast)
    restart();
    repeat (3) window(2, 66, 8'd128);
    repeat (2) @(posedge clk);
    #1 check("beat at 3% for three windows: sum 0 but 66 edges, no lock, no loss", lock === 1'b0 && losses == 0);
    window(2, 66, 8'd128);
    repeat (2) @(posedge clk);
    #1 check("beat at 3% for a fourth window: loss", lock === 1'b0 && losses == 1);

    // the run must be unbroken: three miscounts, one window of 64, three more
    restart();
    repeat (3) window(2, 66, 8'd128);
    window(1, 64, 8'd128);
    repeat (3) window(0, 62, 8'd128);
    repeat (2) @(posedge clk);
    #1 check("66, 66, 66, 64 with a large sum, then 62 three times: no loss", lock === 1'b0 && losses == 0);
    window(0, 62, 8'd128);
    repeat (2) @(posedge clk);
    #1 check("then a fourth 62: loss", losses == 1);

    // slow and fast windows mixed still count as one run
    restart();
    window(0, 63, 8'd128);
    window(0, 65, 8'd128);
    window(0, 63, 8'd128);
    window(0, 66, 8'd128);
    repeat (2) @(posedge clk);
    #1 check("63, 65, 63, 66: loss", losses == 1);

    // a disable clears the run
    restart();
    repeat (3) window(0, 63, 8'd128);
    restart();
    window(0, 63, 8'd128);
    repeat (2) @(posedge clk);
    #1 check("three miscounts, disable, one more: no loss", losses == 0);

    // a large sum while waiting, then while locked
    restart();
    repeat (6) window(1, 64, 8'd128);
    check("detector stuck early for six windows, count exact: no lock, no loss", lock === 1'b0 && losses == 0);
    restart();
    repeat (2) window(0, 64, 8'd128);
    window(1, 64, 8'd128);
    @(posedge clk) #1;
    check("detector stuck early for one window while locked: lock holds", lock === 1'b1 && losses == 0);
    repeat (3) window(1, 64, 8'd128);
    @(posedge clk) #1;
    check("detector stuck early for three more windows, count exact: lock holds", lock === 1'b1 && losses == 0);
    window(1, 63, 8'd128);
    @(posedge clk) #1;
    check("then 63 edges: loss", lock === 1'b0 && loss === 1'b1 && losses == 0);

    // rails
    restart();
    repeat (2) window(0, 64, 8'd128);
    window(0, 64, 8'd255);
    @(posedge clk) #1;
    check("code at 255 for a window while locked: loss", lock === 1'b0 && loss === 1'b1 && losses == 0);
    restart();
    repeat (2) window(0, 64, 8'd128);
    window(0, 64, 8'd0, 1'b0);
    @(posedge clk) #1;
    check("code at 0 but one cycle of a window: lock holds", lock === 1'b1 && losses == 0);
    window(0, 64, 8'd0);
    @(posedge clk) #1;
    check("code at 0 for a window while locked: loss", lock === 1'b0 && loss === 1'b1 && losses == 0);
    restart();
    window(0, 64, 8'd0);
    @(posedge clk) #1;
    check("code at 0 for a window while waiting: loss", lock === 1'b0 && loss === 1'b1 && losses == 0);

    // a loss pulse lasts one cycle
    restart();
    repeat (2) window(0, 64, 8'd128);
    window(0, 63, 8'd128);
    repeat (5) @(posedge clk);
    check("a loss is a single pulse", losses == 1);

    tally();
    $finish;
  end

endmodule
