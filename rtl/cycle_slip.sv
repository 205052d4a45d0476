// Whole-cycle extension of the bang-bang detector during acquisition. The detector sees the
// phase only within half a reference period, so while the ring is still off frequency its
// decisions wrap with every slipped cycle and average to almost nothing, and where the integral
// ends the gear ladder depends on the phase at which acquisition starts. Here the divider count is
// compared with one edge a reference cycle, and while it is ahead or behind by whole cycles the
// decision reads early or late until they are made up, as a phase-frequency detector would.
module cycle_slip #(
  parameter int WIDTH = 10
) (
  input  logic             clk, rst_n,
  input  logic             enable,
  input  logic [WIDTH-1:0] count,
  input  logic             integral_railed,
  input  logic             early,
  output logic             early_extended
);

  // The count runs two cycles behind the detector (its synchroniser and the register after it),
  // so the comparison starts two cycles after enable and slips from before are not counted.
  logic [1:0]              started;
  logic [WIDTH-1:0]        expected;
  logic signed [WIDTH-1:0] slipped;

  assign slipped        = $signed(count - expected);
  assign early_extended = (enable && started[1] && slipped != '0) ? !slipped[WIDTH-1] : early;

  // A cycle that the ring cannot make up with the integral at its rail is forgotten, or a lock
  // point at the edge of the tuning range would hold the integral at the rail until the ring
  // crawls back a whole period.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started  <= '0;
      expected <= '0;
    end else begin
      started  <= enable ? {started[0], 1'b1} : 2'b00;
      expected <= (started[1] && !integral_railed) ? expected + 1'b1 : count + 1'b1;
    end

endmodule
