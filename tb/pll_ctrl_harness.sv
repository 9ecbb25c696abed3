// -----------------------------------------------------------------------------
// pll_ctrl_harness.sv    packed outputs and window probe for cocotb
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_ctrl_harness (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        spi_csb,
  input  logic        spi_sclk,
  input  logic        spi_mosi,
  output logic        spi_miso,
  input  logic        fdiv,
  output logic [23:0] controls,
  output logic [16:0] window
);

  logic       en_bias;
  logic       en_ring;
  logic       en_pump;
  logic [2:0] band;
  logic [2:0] pump;
  logic       en_force;
  logic [1:0] force_sel;
  logic [2:0] p;
  logic [1:0] s;
  logic       locked;
  logic       lock_lost;
  logic       cal_error;
  logic       trim_error;

  pll_ctrl dut (.*);

  assign controls = {en_bias, en_ring, en_pump, en_force, force_sel, band, pump, p, s,
                     locked, lock_lost, cal_error, trim_error};

  // window probe
  // Taken on the edge at which the sequencer stores a window, from the same values.
  logic       strobe;
  logic       trim;
  logic [1:0] tap;
  logic [2:0] window_band;
  logic [9:0] count;

  initial {strobe, trim, tap, window_band, count} = '0;

  always @(posedge clk_ref)
    if (dut.u_sequencer.window_done) begin
      strobe      <= ~strobe;
      trim        <= dut.u_sequencer.state == dut.u_sequencer.TRIM_COUNT;
      tap         <= force_sel;
      window_band <= band;
      count       <= dut.u_sequencer.window_count;
    end

  assign window = {strobe, trim, tap, window_band, count};

endmodule
