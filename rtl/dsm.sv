// Second-order error-feedback delta-sigma modulator that dithers the 8.16 word onto the 8-bit DAC.
// The quantizer truncates to a multiple of 1, 2 or 4 codes, so its error eps is minus the bits
// dropped (the remainder), and the remainders of the last two cycles are fed back as 2 r[k-1] - r[k-2].
// That gives code = word + (1 - z^-1)^2 eps, and s = r[k-1] - r[k] is the first difference of eps,
// so the running sum of code - word equals s and |s| stays under one quantizer step.
module dsm (
  input  logic        clk, rst_n,
  input  logic [23:0] word,
  input  logic [1:0]  step,
  output logic [7:0]  code,
  output logic signed [23:0] s
);

  // remainder bits for a step of 1, 2 or 4 codes (3 acts as 2)
  logic [17:0] remainder_mask;
  always_comb
    case (step)
      2'd0:    remainder_mask = 18'h0_FFFF;
      2'd2:    remainder_mask = 18'h3_FFFF;
      default: remainder_mask = 18'h1_FFFF;
    endcase

  logic [17:0] remainder_1, remainder_2;

  // word + 2 r1 - r2 as one carry-save row and one carry-propagate add (the +1 completes -r2)
  logic [27:0] addend_word, addend_feedback, addend_negated;
  logic [27:0] partial_sum, target;
  logic [26:0] partial_carry;

  assign addend_word     = {4'd0, word};
  assign addend_feedback = {9'd0, remainder_1, 1'b0};
  assign addend_negated  = ~{10'd0, remainder_2};
  assign partial_sum     = addend_word ^ addend_feedback ^ addend_negated;
  assign partial_carry   = (addend_word[26:0] & addend_feedback[26:0])
                         | (addend_word[26:0] & addend_negated[26:0])
                         | (addend_feedback[26:0] & addend_negated[26:0]);
  assign target          = partial_sum + {partial_carry, 1'b1};

  // The code clips at the rails while the remainder keeps the unclipped error, so the
  // feedback stays bounded when the word runs into a rail. Near a rail the mean code is wrong.
  logic [17:0] remainder_now;
  logic [7:0]  code_next;

  assign remainder_now = target[17:0] & remainder_mask;
  assign code_next = target[27]            ? 8'd0   :
                     (target[26:24] != 0)  ? 8'd255 : target[23:16] & {6'h3F, ~remainder_mask[17:16]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder_1 <= 18'd0;
      remainder_2 <= 18'd0;
      code        <= 8'd0;
    end else begin
      remainder_1 <= remainder_now;
      remainder_2 <= remainder_1;
      code        <= code_next;
    end
  end

  assign s = $signed({6'd0, remainder_2}) - $signed({6'd0, remainder_1});

endmodule
