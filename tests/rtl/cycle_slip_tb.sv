// Unit checks of cycle_slip: pass-through, whole slipped cycles in either direction, the start
// after enable, the integral's rail and enable
`timescale 1ns/1ps

module cycle_slip_tb;

  `include "check.svh"

  logic clk = 1'b0;
  always #10 clk = ~clk;

  logic       rst_n = 1'b1;
  logic       enable = 1'b0, integral_railed = 1'b0, early = 1'b0;
  logic [9:0] count = 10'd500;
  logic       early_extended;

  cycle_slip #(.WIDTH(10)) slips (.clk, .rst_n, .enable, .count, .integral_railed, .early, .early_extended);

  // one reference cycle with a number of divider edges counted (1 when no cycle slips), then the
  // output read for both detector decisions
  int follows;
  task automatic cycle(input int edges);
    @(negedge clk);
    count = count + 10'(edges);
    #1 early = 1'b0;
    #1 follows = early_extended == 1'b0;
    early = 1'b1;
    #1 follows = follows && early_extended == 1'b1;
  endtask

  // the output for both decisions: 0 follows early, 1 reads early, 2 reads late
  function automatic int reading();
    return follows ? 0 : (early_extended ? 1 : 2);
  endfunction

  task automatic cycles(input int edges, input int times, output int wrong, input int wanted);
    wrong = 0;
    repeat (times) begin
      cycle(edges);
      if (reading() != wanted) wrong++;
    end
  endtask

  task automatic start();
    @(negedge clk) enable = 1'b0;
    cycle(1);
    @(negedge clk) enable = 1'b1;
    cycle(1);
    cycle(1);
    cycle(1);
  endtask

  int wrong;

  initial begin
    #5 rst_n = 1'b0;
    #20 rst_n = 1'b1;

    // disabled, any count: the detector's decision
    cycles(2, 3, wrong, 0);
    check("disabled: decision passes, whatever the count", wrong == 0);

    start();
    cycles(1, 20, wrong, 0);
    check("one edge a cycle: decision passes", wrong == 0);

    // the ring gains a cycle: early until a cycle is lost again
    cycle(2);
    check("a cycle ahead: reads early", reading() == 1);
    cycles(1, 30, wrong, 1);
    check("still a cycle ahead 30 cycles on: reads early", wrong == 0);
    cycle(0);
    check("made up: decision passes", reading() == 0);

    // and the other way, two cycles deep
    cycle(0);
    check("a cycle behind: reads late", reading() == 2);
    cycle(0);
    cycle(1);
    cycle(2);
    check("two behind, one made up: still late", reading() == 2);
    cycle(2);
    check("both made up: decision passes", reading() == 0);

    // a slip that reaches the count in the two cycles after enable is already in the detector's view
    enable = 1'b0;
    cycle(1);
    enable = 1'b1;
    cycle(2);
    cycles(1, 10, wrong, 0);
    check("slip at enable: not counted", wrong == 0);

    // the integral at a rail forgets the cycles
    cycle(2);
    check("ahead again: reads early", reading() == 1);
    integral_railed = 1'b1;
    cycle(1);
    integral_railed = 1'b0;
    cycles(1, 5, wrong, 0);
    check("integral at a rail: the cycle is forgotten", wrong == 0);

    // enable low lets the decision through at once
    cycle(0);
    check("behind: reads late", reading() == 2);
    enable = 1'b0;
    #1 early = 1'b1;
    #1 check("enable low: decision passes at once", early_extended == 1'b1);
    cycles(1, 3, wrong, 0);
    check("enable low: decision passes", wrong == 0);

    tally();
    $finish;
  end

endmodule
