// Unit checks of freq_count: window counts at set divider rates, Gray code, Gray to binary
`timescale 1ns/1ps

module freq_count_tb;

  `include "check.svh"

  logic clk = 1'b0;
  always #10 clk = ~clk;

  // divider clock from a set half period, started at a set delay after a falling reference edge
  real    div_half = 10.0;
  logic   div_clk = 1'b0;
  logic   div_run = 1'b0;
  always begin
    wait (div_run);
    #(div_half) div_clk = ~div_clk;
  end

  logic       rst_n = 1'b1;
  logic [9:0] count;

  freq_count #(.WIDTH(10)) counter (.clk, .rst_n, .div_clk, .count);

  // Gray register: one bit changes on each divider edge, and it decodes to the binary count
  int gray_steps = 0, gray_errors = 0;
  logic [9:0] gray_last = '0, gray_change;
  always @(posedge div_clk) begin
    #0.1;
    gray_change = counter.gray ^ gray_last;
    if ($countones(gray_change) != 1) gray_errors++;
    if (counter.gray_to_binary(counter.gray) !== counter.binary) gray_errors++;
    gray_last = counter.gray;
    gray_steps++;
  end

  // edges counted over windows of 64 reference cycles
  task automatic windows(input string name, input real div_mhz, input real offset_ns, input int count_windows);
    int low, high, total, expected_low, expected_high;
    logic [9:0] start;
    real expected;
    @(negedge clk);
    div_run = 1'b0;
    #(offset_ns);
    div_half = 500.0 / div_mhz;
    div_run = 1'b1;
    repeat (8) @(posedge clk);
    #1 start = count;
    low = 1 << 20;
    high = 0;
    for (int w = 0; w < count_windows; w++) begin
      repeat (64) @(posedge clk);
      #1;
      total = 10'(count - start);
      if (total < low) low = total;
      if (total > high) high = total;
      start = count;
    end
    expected = 64.0 * div_mhz / 50.0;
    expected_low = $rtoi(expected);
    expected_high = (expected == $itor(expected_low)) ? expected_low : expected_low + 1;
    $display("  %s: %0d to %0d edges a window, expected %0.2f", name, low, high, expected);
    check({name, ": every window within its expected count"}, low >= expected_low && high <= expected_high);
  endtask

  initial begin
    #35 rst_n = 1'b0;
    #1;
    check("count known and zero in reset", count === 10'd0);
    #104 rst_n = 1'b1;

    // locked: the divider edge sits on the rising reference edge, half a cycle from the sample
    windows("50 MHz in phase", 50.0, 0.0, 16);
    windows("50 MHz, a quarter cycle late", 50.0, 5.0, 16);
    windows("125 MHz", 125.0, 1.3, 8);
    windows("51.5625 MHz (66 a window)", 51.5625, 2.0, 8);
    windows("50.78125 MHz (65 a window)", 50.78125, 0.0, 8);
    windows("49.21875 MHz (63 a window)", 49.21875, 0.0, 8);
    windows("31.3 MHz", 31.3, 7.0, 8);

    check("Gray code moves one bit an edge and decodes to the binary count",
          gray_errors == 0 && gray_steps > 1000);
    check("Gray to binary of 10'b1100000000 is 10'b1000000000",
          counter.gray_to_binary(10'b1100000000) == 10'b1000000000);
    check("Gray to binary of 10'b0000001011 is 10'b0000001101",
          counter.gray_to_binary(10'b0000001011) == 10'b0000001101);

    tally();
    $finish;
  end

endmodule
