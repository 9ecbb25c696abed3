// -----------------------------------------------------------------------------
// pll_ctrl.sv    alfa-lanes PLL control logic
// -----------------------------------------------------------------------------

module pll_ctrl
  import pll_ctrl_pkg::*;
(
  input  logic       clk_ref,
  input  logic       rst_n,

  input  logic       spi_csb,
  input  logic       spi_sclk,
  input  logic       spi_mosi,
  output logic       spi_miso,

  input  logic       fdiv,

  output logic       en_bias,
  output logic       en_ring,
  output logic       en_pump,
  output logic [2:0] band,
  output logic [2:0] pump,
  output logic       en_force,
  output logic [1:0] force_sel,
  output logic [2:0] p,
  output logic [1:0] s,

  output logic       locked,
  output logic       lock_lost,
  output logic       cal_error,
  output logic       trim_error
);

  logic                                   ref_rst_n;
  logic                                   fdiv_rst_n;

  logic [15:0]                            frame;
  logic                                   frame_complete;
  logic [2:0]                             read_address;
  logic [11:0]                            read_data;

  logic                                   start;
  logic                                   clear;
  logic                                   divider_written;
  logic                                   divider_error;
  logic                                   manual;
  logic [2:0]                             manual_band;
  logic [2:0]                             manual_pump;
  logic [TRIM_ENTRIES-1:0][LIMIT_BITS-1:0] trim_limits;

  logic [COUNT_BITS-1:0]                  count;
  logic [COUNT_BITS-1:0]                  count_low;
  logic [COUNT_BITS-1:0]                  count_high;
  logic [2:0]                             trim_code;
  logic                                   trim_fault;
  logic                                   tracking;
  logic                                   lock_enable;
  logic                                   miscount;
  logic [11:0]                            status;

  // resets
  // The SPI flops take rst_n directly. sclk is idle while rst_n is low and
  // for a frame's setup time after it rises.
  reset_sync u_ref_reset (
    .clk        (clk_ref),
    .rst_n      (rst_n),
    .rst_sync_n (ref_rst_n)
  );

  reset_sync u_fdiv_reset (
    .clk        (fdiv),
    .rst_n      (rst_n),
    .rst_sync_n (fdiv_rst_n)
  );

  // serial interface
  spi_target u_spi (
    .rst_n          (rst_n),
    .spi_csb        (spi_csb),
    .spi_sclk       (spi_sclk),
    .spi_mosi       (spi_mosi),
    .spi_miso       (spi_miso),
    .read_data      (read_data),
    .read_address   (read_address),
    .frame          (frame),
    .frame_complete (frame_complete)
  );

  assign status = {pump, band, tracking, divider_error, trim_error, cal_error, lock_lost, locked};

  control_registers u_registers (
    .clk_ref         (clk_ref),
    .rst_n           (ref_rst_n),
    .spi_csb         (spi_csb),
    .frame           (frame),
    .frame_complete  (frame_complete),
    .read_address    (read_address),
    .read_data       (read_data),
    .start           (start),
    .clear           (clear),
    .divider_written (divider_written),
    .manual          (manual),
    .manual_band     (manual_band),
    .manual_pump     (manual_pump),
    .p               (p),
    .s               (s),
    .trim_limits     (trim_limits),
    .divider_error   (divider_error),
    .status          (status),
    .count_low       (count_low),
    .count_high      (count_high)
  );

  // divider edge count
  fdiv_counter u_counter (
    .clk_ref    (clk_ref),
    .rst_n      (ref_rst_n),
    .fdiv       (fdiv),
    .fdiv_rst_n (fdiv_rst_n),
    .count      (count)
  );

  // calibration
  calibration_sequencer u_sequencer (
    .clk_ref         (clk_ref),
    .rst_n           (ref_rst_n),
    .start           (start),
    .clear           (clear),
    .divider_written (divider_written),
    .manual          (manual),
    .manual_band     (manual_band),
    .manual_pump     (manual_pump),
    .count           (count),
    .miscount        (miscount),
    .trim_code       (trim_code),
    .trim_fault      (trim_fault),
    .en_bias         (en_bias),
    .en_ring         (en_ring),
    .en_pump         (en_pump),
    .en_force        (en_force),
    .force_sel       (force_sel),
    .band            (band),
    .pump            (pump),
    .tracking        (tracking),
    .lock_enable     (lock_enable),
    .lock_lost       (lock_lost),
    .cal_error       (cal_error),
    .trim_error      (trim_error),
    .count_low       (count_low),
    .count_high      (count_high)
  );

  trim_decoder u_trim (
    .count_low  (count_low),
    .count_high (count_high),
    .limits     (trim_limits),
    .code       (trim_code),
    .error      (trim_fault)
  );

  // lock
  lock_detector u_lock (
    .clk_ref  (clk_ref),
    .rst_n    (ref_rst_n),
    .enable   (lock_enable),
    .count    (count),
    .locked   (locked),
    .miscount (miscount)
  );

endmodule
