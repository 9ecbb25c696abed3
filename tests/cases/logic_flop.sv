module flop (input logic clk, input logic rst_n, input logic data, output logic held);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) held <= 1'b0;
    else        held <= data;
endmodule
