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

  logic        frame_parity;
  logic        sclk_parity;
  logic        first_bit;
  logic [4:0]  bits;
  logic [11:0] reply;

  // frame ends
  always_ff @(posedge spi_csb or negedge rst_n)
    if (!rst_n) frame_parity <= 1'b0;
    else        frame_parity <= ~frame_parity;

  // first edge of a frame
  // The bit count restarts when frame_parity has flipped since the last edge. It is
  // not cleared at csb's rising edge, because the clk_ref side still has to read it.
  always_ff @(posedge spi_sclk or negedge rst_n)
    if (!rst_n)        sclk_parity <= 1'b0;
    else if (!spi_csb) sclk_parity <= frame_parity;

  assign first_bit = sclk_parity != frame_parity;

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
  always_ff @(negedge spi_sclk or negedge rst_n)
    if (!rst_n)            reply <= '0;
    else if (bits == 5'd4) reply <= read_data;
    else                   reply <= {reply[10:0], 1'b0};

  assign spi_miso = reply[11] & ~spi_csb;

endmodule
