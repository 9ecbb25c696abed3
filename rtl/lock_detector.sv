// -----------------------------------------------------------------------------
// lock_detector.sv    eight exact windows to lock, one miss to drop
// -----------------------------------------------------------------------------

module lock_detector
  import pll_ctrl_pkg::*;
(
  input  logic                  clk_ref,
  input  logic                  rst_n,
  input  logic                  enable,
  input  logic [COUNT_BITS-1:0] count,
  output logic                  locked,
  output logic                  miscount
);

  localparam logic [4:0]            LAST_CYCLE  = 5'(LOCK_CYCLES - 1);
  localparam logic [3:0]            LAST_WINDOW = 4'(LOCK_WINDOWS - 1);
  localparam logic [COUNT_BITS-1:0] EXACT       = COUNT_BITS'(LOCK_CYCLES);

  logic [4:0]            cycle;
  logic [3:0]            good_windows;
  logic [COUNT_BITS-1:0] window_start;
  logic [COUNT_BITS-1:0] window_count;
  logic                  window_end;
  logic                  exact;

  assign window_end   = cycle == LAST_CYCLE;
  assign window_count = count - window_start;
  assign exact        = window_count == EXACT;
  assign miscount     = window_end && locked && !exact;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      cycle        <= '0;
      good_windows <= '0;
      window_start <= '0;
      locked       <= 1'b0;
    end else if (!enable) begin
      cycle        <= '0;
      good_windows <= '0;
      window_start <= count;
      locked       <= 1'b0;
    end else begin
      cycle <= window_end ? '0 : cycle + 1'b1;

      if (window_end) begin
        window_start <= count;
        if (!exact) begin
          good_windows <= '0;
          locked       <= 1'b0;
        end else if (good_windows == LAST_WINDOW) begin
          locked       <= 1'b1;
        end else begin
          good_windows <= good_windows + 1'b1;
        end
      end
    end

endmodule
