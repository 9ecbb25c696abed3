// -----------------------------------------------------------------------------
// spi_target.sv    SPI mode 0 shift register on spi_sclk
// -----------------------------------------------------------------------------

module spi_target (
  input  logic        rst_n,
  input  logic        spi_csb,
  input  logic        spi_sclk,
  input  logic        spi_mosi,
  output logic        spi_miso,
  input  logic [11:0] read_data,
  output logic [2:0]  read_address,
  output logic [15:0] frame,
  output logic        frame_complete
);

  logic        frame_idle;
  logic        first_bit;
  logic [4:0]  bits;
  logic [11:0] reply;

  assign frame_idle = spi_csb | ~rst_n;

  // first edge of a frame
  // Set while csb is high, so that the bit count restarts without clearing it at
  // csb's rising edge, where the clk_ref side still has to read it.
  always_ff @(posedge spi_sclk or posedge frame_idle)
    if (frame_idle) first_bit <= 1'b1;
    else            first_bit <= 1'b0;

  // shift in on rising edges
  // The bit count stops at 17, so a long frame never reads as complete.
  always_ff @(posedge spi_sclk or negedge rst_n)
    if (!rst_n) begin
      frame <= '0;
      bits  <= '0;
    end else if (!spi_csb) begin
      frame <= {frame[14:0], spi_mosi};
      if (first_bit)          bits <= 5'd1;
      else if (bits != 5'd17) bits <= bits + 5'd1;
    end

  assign frame_complete = (bits == 5'd16);
  assign read_address   = frame[2:0];

  // reply on falling edges
  // read_data crosses from clk_ref here. It is loaded after the fourth address bit,
  // at least 350 ns into the frame, and the clk_ref side has held it still since
  // it saw csb fall.
  always_ff @(negedge spi_sclk or posedge frame_idle)
    if (frame_idle)        reply <= '0;
    else if (bits == 5'd4) reply <= read_data;
    else                   reply <= {reply[10:0], 1'b0};

  assign spi_miso = reply[11];

endmodule
