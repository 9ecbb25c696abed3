// -----------------------------------------------------------------------------
// fdiv_counter.sv    Gray count of fdiv edges, read on clk_ref
// -----------------------------------------------------------------------------

module fdiv_counter
  import pll_ctrl_pkg::*;
(
  input  logic                  clk_ref,
  input  logic                  rst_n,
  input  logic                  fdiv,
  input  logic                  fdiv_rst_n,
  output logic [COUNT_BITS-1:0] count
);

  logic [COUNT_BITS-1:0] binary;
  logic [COUNT_BITS-1:0] binary_next;
  logic [COUNT_BITS-1:0] gray;
  logic [COUNT_BITS-1:0] gray_meta;
  logic [COUNT_BITS-1:0] gray_sync;

  function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] code);
    logic [COUNT_BITS-1:0] value;
    value[COUNT_BITS-1] = code[COUNT_BITS-1];
    for (int bit_index = COUNT_BITS - 2; bit_index >= 0; bit_index--)
      value[bit_index] = value[bit_index + 1] ^ code[bit_index];
    return value;
  endfunction

  // count in the fdiv domain
  assign binary_next = binary + 1'b1;

  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // fdiv crossing
  // Gray code, so a sample taken during a step reads one of the two neighbours.
  // Both flops take clk_ref's falling edge, half a period from the locked fdiv
  // edge, so a locked loop gives the same count in every window. The count that
  // reaches the rising-edge logic was sampled 1.5 cycles earlier.
  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  assign count = gray_to_binary(gray_sync);

endmodule
