// -----------------------------------------------------------------------------
// trim_decoder.sv    pump code from the trim count difference
// -----------------------------------------------------------------------------

module trim_decoder
  import pll_ctrl_pkg::*;
(
  input  logic [COUNT_BITS-1:0]                   count_low,
  input  logic [COUNT_BITS-1:0]                   count_high,
  input  logic [TRIM_ENTRIES-1:0][LIMIT_BITS-1:0] limits,
  output logic [2:0]                              code,
  output logic                                    error
);

  localparam int WIDTH = COUNT_BITS + 1;

  logic signed [WIDTH-1:0] difference;

  function automatic logic signed [WIDTH-1:0] widen(input logic [LIMIT_BITS-1:0] limit);
    return $signed({{(WIDTH - LIMIT_BITS){1'b0}}, limit});
  endfunction

  assign difference = $signed({1'b0, count_high}) - $signed({1'b0, count_low});

  // highest code whose limit holds the difference
  function automatic logic [2:0] highest_code(input logic signed [WIDTH-1:0] value,
                                              input logic [TRIM_ENTRIES-1:0][LIMIT_BITS-1:0] table_limits);
    logic [2:0] result;
    result = '0;
    for (int entry = 0; entry < 8; entry++)
      if (value <= widen(table_limits[entry]))
        result = entry[2:0];
    return result;
  endfunction

  assign code = highest_code(difference, limits);

  assign error = difference <= 0
              || difference >  widen(limits[0])
              || difference <= widen(limits[8]);

endmodule
