// Divider edge counter for band search and lock detection. A Gray counter runs on the divider
// output, two falling-edge flops of the reference bring it across, and it is turned back to binary
// for the reference domain. Sampling on the falling edge keeps the sample half a cycle away from
// the divider edge once the loop is locked, so a locked window counts exactly its length.
module freq_count #(
  parameter int WIDTH = 10
) (
  input  logic             clk, rst_n,
  input  logic             div_clk,
  output logic [WIDTH-1:0] count
);

  // divider domain
  logic [WIDTH-1:0] binary, binary_next, gray;

  assign binary_next = binary + 1'b1;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // synchroniser on the falling reference edge
  logic [WIDTH-1:0] gray_meta, gray_sync;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  // Gray to binary, into the rising-edge domain
  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] value);
    logic [WIDTH-1:0] result;
    result[WIDTH-1] = value[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      result[i] = result[i+1] ^ value[i];
    return result;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else
      count <= gray_to_binary(gray_sync);

endmodule
