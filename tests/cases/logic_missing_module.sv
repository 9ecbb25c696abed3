module wrapper (input logic clk, input logic data, output logic held);
  absent_cell u_absent (.clk(clk), .data(data), .held(held));
endmodule
