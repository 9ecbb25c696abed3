module no_cells (input logic clk, output logic [1:0] held);
  logic floating;
  always_ff @(posedge clk)
    held <= {held[0], floating};
endmodule
