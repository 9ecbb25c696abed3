module latch_comb (input logic enable, input logic data, output logic held);
  always_comb
    if (enable) held = data;
endmodule
