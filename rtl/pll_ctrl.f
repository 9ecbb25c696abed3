rtl/pll_ctrl_pkg.sv
rtl/reset_sync.sv
rtl/spi_target.sv
rtl/control_registers.sv
rtl/fdiv_counter.sv
rtl/trim_decoder.sv
rtl/lock_detector.sv
rtl/calibration_sequencer.sv
rtl/pll_ctrl.sv
