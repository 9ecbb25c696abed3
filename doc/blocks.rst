=====================================
alfa-lanes blocks and ports
=====================================

1 Block table
=============

Every analog block is one hand-written subcircuit in ``spice/``, on
sky130_fd_pr devices. Junction areas follow the drawn diffusion
(``ad = as = 0.29 * w``, ``pd = ps = 2 * (w + 0.29)`` for a single finger),
and wire loads are estimated as plain capacitors named ``Cw*`` until the block
is drawn. ``spice/pll_core.sp`` places the blocks and is included by the
decks. The next table lists the leaf blocks in port order.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Block
     - Ports (in order)
     - Function
   * - bias
     - vdd vss en ib_pump ib_amp ib_v2i ib_force vtap_lo vtap_mid vtap_hi
     - Beta multiplier with start-up plus a VGS/R share, both on res_high_po,
       for a temperature-flat unit current; current sinks; tune taps
   * - v2i
     - vdd vss en vctrl ib_v2i vbp vbn
     - Tuning current from vctrl plus a self-biased fixed share with its own
       start-up, its mirror's gate filtered behind a start-up bypass; ring
       gate biases
   * - ring
     - vdd vss en vbp vbn b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7
     - Four pseudo-differential current-starved stages with pair latches,
       3-bit MIM bank a node whose open plates are held to the node
   * - phase_buffer
     - vdd vss in inb out
     - Clock buffer into one lane-sampler load whose rising edge follows the
       crossing of in with inb, the opposite ring node
   * - clock_dummy
     - vdd vss clk
     - The prescaler's clock-pin load, on buffers 1 to 7
   * - prescaler
     - vdd vss clk mc out
     - TSPC divide by 4 (mc low) or 5 (mc high)
   * - program_counter
     - vdd vss clk p0 p1 p2 load fdiv
     - Counts P prescaler cycles, then pulses load and fdiv
   * - swallow_counter
     - vdd vss clk s0 s1 load mc
     - Holds mc high for S prescaler cycles after load
   * - pfd
     - vdd vss en ref fdiv up upb dn dnb
     - Two resettable flip-flops, reset NAND with a sized delay
   * - charge_pump
     - vdd vss en ib_pump ib_amp up upb dn dnb c0 c1 c2 vctrl
     - Icp = (2 + code) x Iu, replica amplifier holds up equal to down
   * - loop_filter
     - vctrl vss
     - R1 in series with C1, C2 in shunt
   * - tune_force
     - vdd vss force sel0 sel1 ib_force vtap_lo vtap_mid vtap_hi vctrl
     - Buffers the selected tap and ties vctrl to it while force is high

The control logic, ``rtl/pll_ctrl.sv``, is synthesisable SystemVerilog with one
module a file. Its ports, registers and sequence are given in rtl/README.md.

2 Interfaces
============

All enables and codes are static CMOS levels (0 or vdd). Each bias output is
a current sink in the bias block, and the block that uses it has a
diode-connected pfet from vdd at its port. The currents are listed in the
next table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Current
     - Used by
   * - ib_pump
     - 2.4 uA
     - charge_pump unit current Iu
   * - ib_amp
     - 9.4 uA
     - charge_pump replica amplifier
   * - ib_v2i
     - 18.8 uA
     - v2i reference for the fixed share
   * - ib_force
     - 9.4 uA
     - tune_force tap buffer

The taps are high-impedance outputs of a res_high_po ladder. The mid tap sits
near vdd/2, and the low and high taps lie one ladder step below and above it,
set by a copy of Iu. Iu times the ladder is a ratio of segment counts times a
voltage that hardly moves with temperature, so the step is 0.34 V at tt and
read 0.32 to 0.37 V in operating points of the bias alone at tt, ss, ff and
both crossings of devices and passives, at -40, 27 and 125 C and 1.71, 1.8
and 1.89 V (commit be920ce). Only
the buffer in tune_force loads them. The band code counts up with frequency
(band 0 is the slowest band, band 7 the fastest). The pump code c2..c0 sets
Icp = (2 + code) x Iu. The ring's complementary pairs are (p0, p4), (p1, p5),
(p2, p6) and (p3, p7), and p0 to p7 lie 45 degrees apart in that order.

3 Changes from the plan
=======================

The next table lists the ports and rules that differ from the plan, with the
reason.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Change
     - Reason
   * - bias drops ib_div
     - The TSPC divider is dynamic logic and takes no bias current.
   * - bias gains ib_force, tune_force gains ib_force
     - The taps are buffered by an amplifier in tune_force. A ladder of
       150 kOhm steps driving C1 directly through R1 needs about 4.8 us to
       settle, longer than the trim allows.
   * - charge_pump and pfd gain en
     - With en low the PFD is held in reset and both pump currents flow into
       the dump, so the pump does not fight the forced tuning voltage during
       the gain trim and acts within one reference cycle of its enable.
   * - phase_buffer gains inb
     - A buffer that reads one node lets the slip of the ring's two
       transitions against each other reach the lane clocks as an even-odd
       spacing error (phase_spacing 6.30 ps at tt and 7.51 ps at ss). The
       crossing of a node with the opposite one lies midway between the two
       transitions, so the slip cancels there (failure note "Phase spacing
       over 6 ps in some mismatch samples").
   * - clock_dummy added
     - Buffers 1 to 7 carry the prescaler's clock-pin load, so all eight
       ring nodes see the same load.
   * - Pump current (2 + code) x Iu
     - With (4 + code) the trim landed on code 0 at tt with no code below it.
       The trim table (trim product 200, limits 133, 80, 57, 44, 36, 30, 26
       and 23, floor 21) now places tt near the middle of the codes at every
       N.
   * - ring drops its rail switches
     - The switches kicked vbp and vbn at enable, so the ring needed about 35
       cycles to settle. The V-to-I's enable now starts and stops the ring,
       and p0 and p7 are held low until the header gate has come down.
   * - pll_ctrl names the tune_force enable en_force
     - force is a reserved word in SystemVerilog.
   * - A dead or inverted gain stops the trim with trim_error
     - A count difference of zero or less raises trim_error before any band
       move, because moving a band cannot mend a V-to-I that does not tune.
   * - v2i filters the fixed share's mirror gate behind a start-up bypass
     - The degenerated fixed share alone left the V-to-I 8.2 ps of the
       9.18 ps jitter estimate at tt (model bench, commit c72802d). The
       output mirror's gate now follows the mirror's diode through a
       subthreshold pfet and nfet of 0.05 to 0.3 GOhm with 5 pF, a pole at
       100 to 600 Hz, and a switch ties the two for 0.2 to 0.4 us after the
       enable so that a start from rest stays fast. The ports are unchanged.

4 Ring layout
=============

The ring is the one drawn block. ``layout/devices.tcl`` makes every device
cell with the kit's Magic generators, and ``layout/ring.py`` places and
wires them in KLayout. ``make gds`` runs both and writes
``build/layout/ring.gds``, which is built in CI and never committed.

The ring is drawn as eight node slices in two rows of four about a channel
of node wires. A column holds one stage, its true node in the upper row and
its complement in the lower row turned through 180 degrees, so the pair
latches meet across the channel. The stages stand in the order 1, 4, 2, 3,
so that no node reaches past the next column but one. Each node's track
runs on metal 4 at a 3 um pitch between two ground shields, so no node
track faces another. Nodes 0, 2, 5 and 7 take two of their drops from the
upper row and sit in the upper half of the channel, the others in the
lower half, and each track is shorter than the longest (two columns) by
what its drops carry over the shortest drops, so that every node carries
the same wiring. Each node drops into the channel on three metal 3
columns: its own drain column and the gates of the next stage and of its
latch partner. Within a slice
the n row (footer, switch, hold, latch switch and footer) faces the
channel, the gate lines vbn, wait and vbp run between it and the p row
(header, switch, latch switch and header), and the bank, its switches and
the two footer resistors lie beyond the vdd rail. The capacitors are
mirrored so that their top plates face the pfet ties, and metal 4 joins
the top plates to the node. A dummy footer and header with every terminal
on its rail end each row, a p tap ring guards the block, and the enable,
band decoder and start hold sit to the left of the rows, with the kick
capacitor above them. Every port is labelled on metal in the top cell.

The drawn ring's devices are those of the schematic, with the sizes that
its wiring required. The next table lists them.

.. list-table::
   :header-rows: 1
   :widths: 34 22 10 34

   * - Device
     - W/L (um)
     - nf
     - Cell (um)
   * - stage header
     - 244.3/0.7
     - 16
     - 16.5 x 16.3
   * - stage pfet switch
     - 24/0.15
     - 2
     - 1.6 x 13.0
   * - stage nfet switch
     - 16/0.15
     - 2
     - 1.5 x 8.9
   * - stage footer
     - 62.8/0.6
     - 8
     - 7.7 x 8.8
   * - latch header
     - 54.32/0.7
     - 3
     - 3.6 x 19.1
   * - latch footer
     - 15.77/0.6
     - 3
     - 3.2 x 6.2
   * - hold or dummy hold
     - 10/0.15
     - 2
     - 1.5 x 5.9
   * - MIM CH0, CH1, C2, CL0, CL1 of one node
     - 2.5, 3.71, 5.5, 3.3, 4.65 square
     - \-
     - one column, mirrored
   * - footer resistors
     - 5.73/1.32 (stage), 4 x 5.73/1.54 (latch, one body)
     - \-
     - 6.1 x 6.1, 6.1 x 10.7

The first drawing loaded each node with about 50 fF of wiring outside the
capacitor plates, four times the 15 fF that the schematic had carried, and
the highest band at the high tap fell from 829 to 610 MHz at ss, -40 C.
The present drawing carries 49.1 to 51.5 fF on each node, of which
11.0 fF is coupling to its own bank's plates (shorted by the pfet ties
while a capacitor is open), 9.2 to 13.0 fF coupling to other nodes, mostly
the two 45-degree neighbours in the channel, and 25.9 to 31.3 fF to the
supplies, the substrate and the stage's own internal nodes, 7 fF of it the
drain strips of the two switches beside their source strips (extraction of
commit fac2d49, 2026-12-22). To restore the top band, the stage and latch
headers and footers are 4/3 of their first widths and the footer resistors
3/4 of their first length, which keeps each footer's drop. The heavy and
lower capacitors grew (C2 from 4.98 to 5.5, CL0 from 3.01 to 3.3 and CL1
from 4.46 to 4.65 um), so that the lowest band at the low tap stays below
588 MHz at ff while the top band keeps its speed. vbp carries 388 fF of
wiring, 220 fF of it to vdd, and vbn 147 fF.

The channel was first drawn with the tracks side by side in phase order,
each as long as the longest. The two edge tracks then had one node
neighbour each and faced the rows' ground stripes, and the inner tracks
overlapped by 31 to 66 um, so the 45-degree couplings ran 2.5 to 5.2 fF
with 0.15 fF between nodes 7 and 0, and the ring alone read 2.69 ps between
out3 and out4 without mismatch (design review, DR36 and DR37, DR42). The
shielded channel carries 50.0 to 50.4 fF on each node: 11.05 fF to its own
bank's plates, 4.1 to 5.0 fF to other nodes (the drops' crossings and the
slices), and 34.3 to 34.9 fF to the shields, supplies, substrate and the
stage's internal nodes (extraction of the present layout). A coupling to a
node 45 degrees behind weighs about 0.3 of one to ground, because that node
moves with its neighbour, so the shields slow the ring as about 6 fF more
on each node would: the stage footer resistors are 1.32 um long, against
1.54 um before, which lifts the top band at the high tap at ss, -40 C back
to 818.4 MHz (ring_top on the present layout). Shortening them narrows band
7's span at ss by about 0.005 for each 0.1 um, the same trade as wider
footers give, so the two rows band_high_at_tap_cold and band_span leave
little room between them; the failure note "phases: a second draw of
samples over 6 ps on the drawn ring's channel" gives the runs.

Each slice ties its headers' sources on three metal 2 lines to three
0.8 um metal 3 straps and the vdd rail, three metal 4 stripes run along
each row over the p row and one ground stripe over the n row, and metal 4
spines join the two rows' stripes at the ends, so every stage's header sits
18.6 to 18.9 ohm from the vdd port in an extraction with wire resistance
(design review, DR34).
