# pll_ctrl control logic

## 1 Design

pll_ctrl runs from the 50 MHz reference (clk_ref) and brings the PLL from power-up to lock. A start command enables the bias and then the ring with tune_force holding vctrl at the mid tap. The band search and the gain trim count divider edges against the reference, the loop is released at the mid tap, and the lock detector watches the count while the loop runs. The rules are those of the Python package's calibration module (alfa_lanes.calibration), which the loop model shares, and the waits and windows are the constants of rtl/pll_ctrl_pkg.sv.

fdiv is counted by a Gray counter in its own clock domain. The count is sampled on the falling edge of clk_ref, half a period away from the fdiv edge of a locked loop, so that a locked loop reads the same count in every window. Registers are loaded over a mode 0 SPI port, and every control and result is readable there.

## 2 Ports

The ports are listed in the next table. Every output comes from a flop or from a multiplexer between flops, except spi_miso, which is its flop gated low by spi_csb.

| Port | Dir | Function |
|---|---|---|
| clk_ref | in | 50 MHz reference |
| rst_n | in | Asynchronous reset, released on clk_ref |
| spi_csb, spi_sclk, spi_mosi | in | Serial port, mode 0, sclk up to 10 MHz |
| spi_miso | out | Read data, low while spi_csb is high |
| fdiv | in | Divider output, up to 125 MHz |
| en_bias, en_ring, en_pump | out | Block enables |
| band[2:0], pump[2:0] | out | Capacitor band and pump code, from calibration or from the MANUAL register |
| en_force, force_sel[1:0] | out | tune_force enable and tap (00 low, 01 mid, 1x high) |
| p[2:0], s[1:0] | out | Program and swallow counts, N = 4P + S |
| locked, lock_lost, cal_error, trim_error | out | Status |

The tune_force enable is named en_force because force is a reserved word in SystemVerilog.

## 3 Registers

A frame holds 16 bits, MSB first: the write bit (1 to write), a 3-bit address and 12 data bits. spi_miso returns the addressed register in the 12 data bits of every frame, so a write also returns the old value. The register map is given in the next table.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CONTROL | W, R | [0] start (write 1, reads 0), [1] clear lock_lost and the N error (write 1, reads 0), [2] manual | 0 |
| 1 | DIVIDER | W, R | [4:0] N, 12 to 16 | 16 |
| 2 | MANUAL | W, R | [2:0] band, [5:3] pump code | 0 |
| 3 | STATUS | R | [0] locked, [1] lock_lost, [2] cal_error, [3] trim_error, [4] N error, [5] loop released, [8:6] band, [11:9] pump code | 0 |
| 4 | TRIM_INDEX | W, R | [3:0] entry of the trim table, 0 to 8 | 0 |
| 5 | TRIM_LIMIT | W, R | [7:0] the entry selected by TRIM_INDEX: the largest count difference for pump codes 0 to 7, then the floor (entry 8) | 133, 80, 57, 44, 36, 30, 26, 23, 21 |
| 6 | COUNT_LOW | R | [9:0] last trim count at the low tap | 0 |
| 7 | COUNT_HIGH | R | [9:0] last trim count at the high tap | 0 |

A write of N outside 12 to 16 is refused, N keeps its value and the N error bit is set. An accepted N write restarts calibration from the band search when a start has been given. The manual bit is read when calibration starts or restarts, and then the search and the trim are skipped and band and pump come from MANUAL. STATUS and the counts are read as they stood when the frame began.

## 4 Sequence

The sequence after a start is given in the next table, in reference cycles.

| Step | tune_force | Length |
|---|---|---|
| Bias (en_bias) | mid tap | 25 |
| Ring (en_ring) | mid tap | 25 |
| Band search, three binary steps and a fourth window | mid tap | 4 x (2 + 2 + 32) |
| Gain trim, low then high tap | low, high | 2 x (25 + 2 + 128) |
| Mid-tap wait, then release (en_force low, en_pump high in one cycle) | mid tap | 25 |
| Lock, eight windows of exactly 32 counts | released | 256 or more |

The fourth search window is left out when the binary steps end at band 7. Each counting window waits two cycles more than the rule's wait, because the count that reaches the sequencer was sampled 1.5 cycles earlier. When 128 does not lie between the two trim counts, the band moves once and the trim is repeated. cal_error and trim_error stop the sequence with vctrl forced to the mid tap and the pump off, until a start or an accepted N write. Once locked, a window of any other count than 32 drops locked, sets lock_lost and restarts the band search after a mid-tap wait.

## 5 Serial timing and clock crossings

The serial port needs sclk at 10 MHz or less, at least 50 ns from spi_csb falling to the first rising sclk edge, and spi_csb high for at least 100 ns between frames. A frame with more or fewer than 16 rising sclk edges changes nothing.

The crossings are listed in the next table.

| Signal | From | To | Scheme |
|---|---|---|---|
| fdiv count | fdiv | clk_ref | Gray code, two flops on the falling edge |
| spi_csb | pad | clk_ref | Two flops, then an edge detect that ends the frame |
| frame word, bit count | spi_sclk | clk_ref | Read two cycles after spi_csb rises, while sclk is idle |
| read data | clk_ref | spi_sclk | Held still while a frame is open, loaded on the fourth falling sclk edge |
| rst_n | pad | clk_ref, fdiv | Asynchronous assert, two-flop release in each domain |

The SPI flops take rst_n directly and no other asynchronous control. A flop on the rising edge of spi_csb flips once a frame, and the bit count restarts on the first rising sclk edge that sees it flipped.

## 6 Verification

The `logic` bench (`python3 scripts/logic.py`, or `signoff sim signoff/pll.toml logic --corner tt`) synthesises the design to sky130hd with Yosys and fails on a latch or a Yosys error, runs the reset test in Icarus (once with every input unknown, once with the serial port at its idle levels from power-up), and runs the cocotb cases with the RTL closed around the loop model (model.plant) at the tt, ss and ff parameter tables. Each case checks the codes and flags against the calibration rules applied to the bench's own count of the fdiv edges in every window that the RTL measured. It prints cases, failures, unknown_outputs, cells, latches and cpu_min.
