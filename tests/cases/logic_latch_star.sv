module latch_star (input logic enable, input logic data, output logic held);
  always @*
    if (enable) held = data;
endmodule
