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

4 Ring placement
================

The ring's wire loads come from a first placement on paper. The four stage
cells form a 2 by 2 ring, each a translated copy of the others, so that
every node runs from the switch column of one cell to that of the next
over one cell pitch of 47 um. A cell holds the stage's two halves mirrored
about its centre, with both switch pairs at the centre, the pair latches
and the hold or dummy hold beside them, the headers and footers outward
and a dummy finger at each row end. Each node's bank of five MIM
capacitors lies in two rows (C2 and CL1, then CH1, CL0 and CH0), and the
two banks of the cell's output pair lie side by side over the ten footer
resistors, below the N row. The hop that arrives from the cell before runs
beside the banks, not between them. The crossover of the last stage costs
a jog of 1.7 um, which every node carries, so the eight routes are alike.
The two phase buffers of a pair sit at the outer edge of the cell that
drives it. The next table gives the footprint of each device from its W, L
and finger count, with a source or drain strip of 0.29 um, a poly end cap
of 0.13 um (poly.8) and a gate contact head of 0.44 um (licon.14, licon.1,
licon.8a).

.. list-table::
   :header-rows: 1
   :widths: 30 22 10 38

   * - Device
     - W/L (um)
     - nf
     - Footprint (um)
   * - stage header
     - 183.2/0.7
     - 12
     - 12.17 x 15.83
   * - stage pfet switch
     - 24/0.15
     - 2
     - 1.17 x 12.57
   * - stage nfet switch
     - 16/0.15
     - 2
     - 1.17 x 8.57
   * - stage footer
     - 47.1/0.6
     - 6
     - 5.63 x 8.42
   * - latch header
     - 40.74/0.7
     - 2
     - 2.27 x 20.94
   * - latch footer
     - 11.83/0.6
     - 2
     - 2.07 x 6.48
   * - hold or dummy hold
     - 10/0.15
     - 2
     - 1.17 x 5.57
   * - MIM CH0, CH1, C2, CL0, CL1 of one node
     - 2.5, 3.71, 4.98, 3.01, 4.46 square
     - \-
     - 12.5 x 10.5, plates 1.2 um apart (capm.11 less capm.3)
   * - footer resistors (10 a cell)
     - 5.73/2.05
     - \-
     - 6.2 x 4.3 each, 33.4 x 9.2 the block

The rows of a cell come to 40.1 x 22.0 um (P), 29.4 x 9.7 um (N) and
33.4 x 9.2 um (resistors, under the 26.1 x 10.5 um of the two banks), so
the cell is 43.1 x 46.2 um. The next table gives one node's route by
layer. The capacitance per um is the area and fringe capacitance of the
kit's Magic extraction rules (sky130A.tech, extract style ngspice) for the
layer and width, plus the sidewall term cap / (s + offset) to the pair's
other wire at spacing s, counted twice because the two swing in
opposition. The drain strips count their area over diffusion and the
sidewall to the source strips beside them.

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 10 54

   * - Layer
     - Length (um)
     - aF/um
     - fF
     - Segment
   * - li
     - 20.0
     - 134
     - 2.68
     - drain strips of the two switches, beside their source strips
   * - m1
     - 21.0
     - 87
     - 1.83
     - drain strap, pfet switch to nfet switch
   * - m1
     - 10.3
     - 87
     - 0.90
     - pair latches, gates and drains
   * - m1
     - 1.7
     - 87
     - 0.15
     - hold or dummy hold
   * - poly
     - 7.8
     - 126
     - 0.99
     - latch gates and the next stage's switch gates
   * - m2
     - 5.0
     - 81
     - 0.40
     - to the bank's via stack
   * - m4
     - 8.0
     - 78
     - 0.62
     - top-plate strap between the five MIM capacitors, two rows
   * - m4
     - 48.7
     - 98
     - 4.76
     - hop to the next stage beside the banks, pair wires 8 um apart
   * - m2
     - 20.0
     - 104
     - 2.08
     - to the two phase buffers of the pair, 4 um from the pair's other wire
   * - vias
     - 4 stacks
     - \-
     - 0.30
     - contacts, via1 to via3 and the MIM contact

The node comes to 14.7 fF, which is rounded up to 15 fF in Cw0 to Cw7.
Each MIM bottom plate adds its metal3 area and edge (12.37 aF/um2 and
40.99 aF/um) and 0.3 fF of strap, 0.85 to 1.5 fF in Cwp0 to Cwp4, which
the node sees while that capacitor is open. vbp and vbn each run 259 um of
0.5 um metal2 along the four cells and from the V-to-I (21.8 fF) and carry
the gate combs of 16 headers or 16 footers, 32 fF on vbp and 27 fF on vbn.
