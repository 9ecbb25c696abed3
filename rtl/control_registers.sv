// -----------------------------------------------------------------------------
// control_registers.sv    register block on clk_ref
// -----------------------------------------------------------------------------

module control_registers
  import pll_ctrl_pkg::*;
(
  input  logic                                  clk_ref,
  input  logic                                  rst_n,

  // serial side
  input  logic                                  spi_csb,
  input  logic [15:0]                           frame,
  input  logic                                  frame_complete,
  input  logic [2:0]                            read_address,
  output logic [11:0]                           read_data,

  // commands
  output logic                                  start,
  output logic                                  clear,
  output logic                                  divider_written,

  // settings
  output logic                                  manual,
  output logic [2:0]                            manual_band,
  output logic [2:0]                            manual_pump,
  output logic [2:0]                            p,
  output logic [1:0]                            s,
  output logic [TRIM_ENTRIES-1:0][LIMIT_BITS-1:0] trim_limits,
  output logic                                  divider_error,

  // status
  input  logic [11:0]                           status,
  input  logic [COUNT_BITS-1:0]                 count_low,
  input  logic [COUNT_BITS-1:0]                 count_high
);

  logic [2:0]            csb_sync;
  logic                  frame_end;
  logic                  frame_open;
  logic                  write;
  logic [2:0]            address;
  logic [11:0]           data;
  logic                  divider_valid;
  localparam logic [3:0] LAST_ENTRY = 4'(TRIM_ENTRIES - 1);

  logic [3:0]            trim_index;
  logic [11:0]           status_hold;
  logic [COUNT_BITS-1:0] count_low_hold;
  logic [COUNT_BITS-1:0] count_high_hold;

  // csb crossing
  // Two flops, then an edge detect. frame and frame_complete are sampled only at
  // frame_end, two cycles after csb rose. sclk is idle by then, and they hold
  // until the first rising edge of the next frame.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) csb_sync <= 3'b111;
    else        csb_sync <= {csb_sync[1:0], spi_csb};

  assign frame_end  = csb_sync[1] & ~csb_sync[2];
  assign frame_open = ~csb_sync[1];

  // frame decode
  assign write         = frame_end & frame_complete & frame[15];
  assign address       = frame[14:12];
  assign data          = frame[11:0];
  assign divider_valid = data >= 12'd12 && data <= 12'd16;

  // command pulses
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      start           <= 1'b0;
      clear           <= 1'b0;
      divider_written <= 1'b0;
    end else begin
      start           <= write && address == ADDR_CONTROL && data[0];
      clear           <= write && address == ADDR_CONTROL && data[1];
      divider_written <= write && address == ADDR_DIVIDER && divider_valid;
    end

  // settings
  // A divide ratio outside 12 to 16 is refused and flagged, and the old one stays.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      manual        <= 1'b0;
      manual_band   <= '0;
      manual_pump   <= '0;
      p             <= 3'd4;
      s             <= 2'd0;
      divider_error <= 1'b0;
      trim_index    <= '0;
      for (int entry = 0; entry < TRIM_ENTRIES; entry++)
        trim_limits[entry] <= trim_default(entry[3:0]);
    end else begin
      if (clear)
        divider_error <= 1'b0;

      if (write) begin
        case (address)
          ADDR_CONTROL:
            manual <= data[2];
          ADDR_DIVIDER:
            if (divider_valid) begin
              p <= (data == 12'd16) ? 3'd4 : 3'd3;
              s <= (data == 12'd16) ? 2'd0 : data[1:0];
            end else begin
              divider_error <= 1'b1;
            end
          ADDR_MANUAL: begin
            manual_band <= data[2:0];
            manual_pump <= data[5:3];
          end
          ADDR_TRIM_INDEX:
            trim_index <= data[3:0];
          ADDR_TRIM_LIMIT:
            if (trim_index <= LAST_ENTRY)
              trim_limits[trim_index] <= data[LIMIT_BITS-1:0];
          default: ;
        endcase
      end
    end

  // readback snapshot
  // Refreshed only while csb is high, so that a read never sees a value that
  // changes under the serial clock.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      status_hold     <= '0;
      count_low_hold  <= '0;
      count_high_hold <= '0;
    end else if (!frame_open) begin
      status_hold     <= status;
      count_low_hold  <= count_low;
      count_high_hold <= count_high;
    end

  // read mux
  always_comb begin
    read_data = '0;
    case (read_address)
      ADDR_CONTROL:    read_data[2]            = manual;
      ADDR_DIVIDER:    read_data[4:0]          = {p, 2'b00} + {3'b000, s};
      ADDR_MANUAL:     read_data[5:0]          = {manual_pump, manual_band};
      ADDR_STATUS:     read_data               = status_hold;
      ADDR_TRIM_INDEX: read_data[3:0]          = trim_index;
      ADDR_TRIM_LIMIT: if (trim_index <= LAST_ENTRY)
                         read_data[LIMIT_BITS-1:0] = trim_limits[trim_index];
      ADDR_COUNT_LOW:  read_data[COUNT_BITS-1:0] = count_low_hold;
      ADDR_COUNT_HIGH: read_data[COUNT_BITS-1:0] = count_high_hold;
      default: ;
    endcase
  end

endmodule
