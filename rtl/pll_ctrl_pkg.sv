// -----------------------------------------------------------------------------
// pll_ctrl_pkg.sv    calibration constants and register map
// -----------------------------------------------------------------------------

package pll_ctrl_pkg;

  // windows, in reference cycles
  localparam int SEARCH_CYCLES = 32;
  localparam int TRIM_CYCLES   = 128;
  localparam int LOCK_CYCLES   = 32;
  localparam int LOCK_WINDOWS  = 8;

  // sequence waits, in reference cycles
  localparam int BIAS_WAIT     = 25;
  localparam int RING_WAIT     = 25;
  localparam int BAND_WAIT     = 2;
  localparam int TAP_WAIT      = 25;

  // widths
  localparam int COUNT_BITS    = 10;
  localparam int LIMIT_BITS    = 8;
  localparam int TRIM_ENTRIES  = 9;

  // register addresses
  localparam logic [2:0] ADDR_CONTROL    = 3'd0;
  localparam logic [2:0] ADDR_DIVIDER    = 3'd1;
  localparam logic [2:0] ADDR_MANUAL     = 3'd2;
  localparam logic [2:0] ADDR_STATUS     = 3'd3;
  localparam logic [2:0] ADDR_TRIM_INDEX = 3'd4;
  localparam logic [2:0] ADDR_TRIM_LIMIT = 3'd5;
  localparam logic [2:0] ADDR_COUNT_LOW  = 3'd6;
  localparam logic [2:0] ADDR_COUNT_HIGH = 3'd7;

  // tune_force tap select {sel1, sel0}
  localparam logic [1:0] TAP_LOW       = 2'b00;
  localparam logic [1:0] TAP_MID       = 2'b01;
  localparam logic [1:0] TAP_HIGH      = 2'b10;

  // Trim table reset values: the largest count difference for pump codes 0 to 7,
  // then the floor below code 7. They equal trim_limits() of the calibration rules.
  function automatic logic [LIMIT_BITS-1:0] trim_default(input logic [3:0] index);
    case (index)
      4'd0:    return 8'd133;
      4'd1:    return 8'd80;
      4'd2:    return 8'd57;
      4'd3:    return 8'd44;
      4'd4:    return 8'd36;
      4'd5:    return 8'd30;
      4'd6:    return 8'd26;
      4'd7:    return 8'd23;
      default: return 8'd21;
    endcase
  endfunction

endpackage
