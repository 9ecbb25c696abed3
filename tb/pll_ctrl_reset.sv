// -----------------------------------------------------------------------------
// pll_ctrl_reset.sv    unknown outputs through and after reset
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_ctrl_reset #(parameter bit BOARD_IDLE = 1'b0);

  logic       clk_ref;
  // Set where declared, so that in the board-idle case the serial port sits
  // at its idle levels from the start with no edge, as the board holds it.
  logic       rst_n    = 1'b1;
  logic       spi_csb  = BOARD_IDLE ? 1'b1 : 1'bx;
  logic       spi_sclk = BOARD_IDLE ? 1'b0 : 1'bx;
  logic       spi_mosi = BOARD_IDLE ? 1'b0 : 1'bx;
  logic       spi_miso;
  logic       fdiv;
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

  logic       clock_on;
  logic       fdiv_on;
  logic [13:0] seen;
  int          unknown_count;
  int          checks;

  pll_ctrl dut (.*);

  // clocks
  always #10 if (clock_on) clk_ref = ~clk_ref;
  always #8  if (fdiv_on)  fdiv    = ~fdiv;

  // unknown output record
  task automatic probe(input int index, input string name, input logic [2:0] value);
    if ($isunknown(value) && !seen[index]) begin
      seen[index] = 1'b1;
      unknown_count++;
      $display("unknown output: %s at %0t ps", name, $time);
    end
  endtask

  task automatic check();
    checks++;
    probe(0,  "spi_miso",   {2'b00, spi_miso});
    probe(1,  "en_bias",    {2'b00, en_bias});
    probe(2,  "en_ring",    {2'b00, en_ring});
    probe(3,  "en_pump",    {2'b00, en_pump});
    probe(4,  "band",       band);
    probe(5,  "pump",       pump);
    probe(6,  "en_force",   {2'b00, en_force});
    probe(7,  "force_sel",  {1'b0, force_sel});
    probe(8,  "p",          p);
    probe(9,  "s",          {1'b0, s});
    probe(10, "locked",     {2'b00, locked});
    probe(11, "lock_lost",  {2'b00, lock_lost});
    probe(12, "cal_error",  {2'b00, cal_error});
    probe(13, "trim_error", {2'b00, trim_error});
  endtask

  task automatic run_cycles(input int cycles);
    repeat (cycles) begin
      #10 check();
    end
  endtask

  // one SPI mode 0 frame at 10 MHz
  task automatic frame(input logic [15:0] word);
    spi_csb = 1'b0;
    for (int bit_index = 15; bit_index >= 0; bit_index--) begin
      spi_mosi = word[bit_index];
      #50 spi_sclk = 1'b1;
      #50 spi_sclk = 1'b0;
      check();
    end
    #50 spi_csb = 1'b1;
    #100;
  endtask

  task automatic report();
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_count);
    $finish;
  endtask

  initial begin
    seen          = '0;
    unknown_count = 0;
    checks        = 0;
    clock_on      = 1'b0;
    fdiv_on       = 1'b0;

    if (BOARD_IDLE) begin
      // serial port at the board's idle levels from the start, one long reset
      fdiv     = 1'b0;
      clk_ref  = 1'b0;
      clock_on = 1'b1;
      #1000 rst_n = 1'b0;
      #1 check();
      run_cycles(9500);
      #3 rst_n = 1'b1;
      run_cycles(200);
      fdiv_on = 1'b1;
      frame(16'h8001);
      run_cycles(100);
      report();
    end

    // every input unknown, reset asserted, no clock
    {clk_ref, spi_csb, spi_sclk, spi_mosi, fdiv} = 'x;
    rst_n = 1'b1;
    #3 rst_n = 1'b0;
    #1 check();

    // clock running, other inputs still unknown
    clk_ref  = 1'b0;
    clock_on = 1'b1;
    run_cycles(20);

    // inputs idle, reset released between clock edges
    {spi_csb, spi_sclk, spi_mosi, fdiv} = 4'b1000;
    #3 rst_n = 1'b1;
    run_cycles(100);

    // started with fdiv running
    fdiv_on = 1'b1;
    frame(16'h8001);
    run_cycles(400);

    // reset asserted mid-sequence, away from both clock edges
    #7 rst_n = 1'b0;
    #1 check();
    run_cycles(20);
    #3 rst_n = 1'b1;
    run_cycles(100);

    report();
  end

endmodule
