=====================================
alfa-lanes ring phases
=====================================

1 Phase definition
==================

Phase k of the ring is the instant at which v(p(k)) - v(p(k+4)) rises
through zero, for k = 0 to 7 with the indices taken mod 8. Phase buffer k
takes p(k) and p(k+4) and switches at that crossing. Under mismatch the
ring's two transitions slip against each other, which moves the rising edges
of the odd nodes against those of the even nodes. The crossing lies midway
between the rise of one node and the fall of the opposite one, so the slip
cancels there (failure note "Phase spacing over 6 ps in some mismatch
samples").

The spacing error of phase k is the mean delay from phase k to phase k+1,
less one eighth of the mean period. The figure is the largest of the eight
in magnitude. The ring's own row, ring_spacing, holds that figure to at most
6 ps at 800 MHz in each of 10 fixed-seed samples at tt, ss and ff, on the
extracted ring alone with equal node loads and no trim.

2 Bench
=======

2.1 Circuit
-----------

The ring_phases bench (scripts/ring_phases.py) takes the ring from the cell
netlist that signoff hands it, so the extracted ring can replace the
schematic. The next table lists the parts of its deck.

.. list-table::
   :header-rows: 1
   :widths: 18 58 24

   * - Part
     - Circuit
     - Mismatch
   * - ring
     - The ring of the cell netlist, enabled from the operating point
     - the sample's draws
   * - node loads
     - On each node the in of one phase_buffer and the inb of the opposite
       one. Each buffer drives a sampler_load and a clock_dummy, as in the
       core.
     - none
   * - bench mirror
     - A current ibench into a copy of the V-to-I's vbn diode (nfet 64/2.4
       um with six pairs of res_high_po_5p73 of 2.01 um), and its copy into
       the vbp diode (pfet_01v8_lvt 24/0.7 um)
     - none
   * - tap currents
     - The bias and V-to-I at their operating point, vctrl at each tap
     - none

The bench parts take a local mc_mm_switch of 0, which the kit's device
models read in place of the header's. Every node then carries exactly the
same load, and the figure belongs to the ring alone. The buffers' own
mismatch is judged in the core by the phases bench (row phase_spacing).
The bench devices still take their draws, so the ring's draws do not depend
on them.

2.2 Band and bench current
--------------------------

The bench current stands for vctrl. The bias and V-to-I give the vbn diode's
current with vctrl at the low, mid and high taps, and the band is the one
that the calibration rules pick for N = 16 with those three currents in
place of the taps. This is the band in which the ring runs at 800 MHz in the
loop, at its stage current there. A slower extracted ring will pick its own
band by the same rule. A quadratic through the band's three points gives the
current for 800 MHz, and a phase run that misses 800 MHz by over 1 % is
retuned once.

2.3 Runs
--------

The first run holds p0 and p4 apart for the operating point, runs band 4 at
the mid tap's current for 40 ns, and must hold its last five periods within
0.2 %. Its end state starts every later run. Each band and tap run of the
search lasts eight periods of the lowest frequency that its bounds allow and
is read over its first three periods that agree within 0.3 %; after the
change from band 4 the ring still creeps for several periods (failure note
"ring_phases: low-tap search run at ff too short"). The phase run lasts 22 periods
at a maximum step of 1/200 of the period. It is read over the last five
periods of phase 0, which must agree within 0.2 %, and its eight errors must
agree within 0.05 ps with those of the five periods before. A simulation
error, a missing or garbled waveform, an unsettled run or a band search
without a result ends the bench with a non-zero exit.

2.4 Figures
-----------

The next table lists what the bench prints.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - spacing_error_ps
     - Worst spacing error of the eight crossings (row ring_spacing)
   * - node_edge_error_ps
     - The same for the nodes' own rising edges at mid-swing, which carry
       the slip. No row holds it.
   * - nominal_spacing_error_ps
     - spacing_error_ps of the circuit without mismatch, printed by the
       first sample of a corner and by a run without a seed
   * - spacing_ps
     - One eighth of the measured period
   * - frequency_mhz
     - Frequency of the phase run
   * - band, bench_current_ua
     - Band and bench current of the phase run
   * - cpu_min
     - Simulator CPU time of the bench

3 Use
=====

signoff/ring.toml includes signoff/ring.limits.toml and lists the ring
with its layout, so the bench runs on the extracted ring. The next command
runs the 10 samples at one corner, one at a time.

.. code-block:: text

   signoff sim -j 1 signoff/ring.toml ring_phases --corner tt

4 Results on the drawn ring
===========================

The bench ran at every corner and sample on the extracted ring of commit
0487cb2 (the channel's tracks between ground shields) in the clean-clone
CI run of 24 December 2026, from 06:20 UTC (``signoff run
signoff/ring.toml``, 11.4 minutes for the 30 runs). The next table gives
each sample's figure.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Seed
     - tt (ps)
     - ss (ps)
     - ff (ps)
   * - 1
     - 1.786
     - 1.616
     - 1.984
   * - 2
     - 1.643
     - 2.001
     - 1.435
   * - 3
     - 1.665
     - 1.427
     - 1.907
   * - 4
     - 1.119
     - 1.044
     - 1.401
   * - 5
     - 2.613
     - 2.577
     - 2.92
   * - 6
     - 1.898
     - 2.005
     - 2.024
   * - 7
     - 1.316
     - 1.174
     - 1.372
   * - 8
     - 2.851
     - 3.312
     - 2.891
   * - 9
     - 1.877
     - 1.849
     - 1.874
   * - 10
     - 1.615
     - 1.875
     - 1.687

The next table gives the other figures of the same runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - band
     - 5
     - 7
     - 2
   * - bench current (uA)
     - 260.6 to 264.4
     - 208.6 to 210.2
     - 327.9 to 331.9
   * - frequency (MHz)
     - 794.3 to 803.4
     - 796.3 to 799.8
     - 798.7 to 804.6
   * - nominal spacing error (ps)
     - 0.4627
     - 0.6054
     - 0.3819
   * - node edges, in the worst sample (ps)
     - 7.171
     - 8.937
     - 6.545
   * - CPU minutes a sample
     - 2.03 to 2.54
     - 1.58 to 2.18
     - 2.65 to 3.62
   * - CPU minutes, sample 1 with the nominal circuit
     - 4.16
     - 3.80
     - 6.23

Every sample meets the 6 ps row at every corner, with 3.312 ps the worst
(ss, seed 8). On the channel in phase order (the clean-clone CI run of
commit 185bcc6, 23 December 2026) the worst had been 4.02, 3.889 and
3.825 ps at tt, ss and ff, and the nominal error 2.688, 2.683 and 2.170 ps,
about ten times the schematic ring's (section 5), because the tracks
coupled unequally and the node totals differed ("alfa-lanes design
review", DR36, DR37 and DR42). The shields take the node tracks' couplings
away and the tracks are cut to equal node totals. The CPU minutes of this
run are about 1.6 times those of the run of 185bcc6 for the same count of
runs; the cause was not run apart.

5 Results on the schematic ring
===============================

The bench was run once at each corner on the schematic ring, phase buffers,
bias and V-to-I of commit 29b7e0a (the all-MIM bank and the flat unit
current), with ``signoff sim -j 1 benches/ring_schematic.toml ring_phases
--corner CORNER`` (a configuration of that commit, removed once the ring was
drawn), one sample at a time, on 22 December 2026: tt and ss from
16:56 UTC, beside other simulations, and ff from 17:41 UTC on a machine
that ran eight other single-thread simulations. The CPU times at tt and ss
are therefore high by an unknown share. The next table gives each sample's
figure.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Seed
     - tt (ps)
     - ss (ps)
     - ff (ps)
   * - 1
     - 2.402
     - 2.629
     - 2.624
   * - 2
     - 1.603
     - 1.795
     - 1.455
   * - 3
     - 2.476
     - 3.173
     - 2.495
   * - 4
     - 1.636
     - 1.768
     - 1.876
   * - 5
     - 1.181
     - 1.144
     - 1.492
   * - 6
     - 2.502
     - 2.486
     - 2.732
   * - 7
     - 1.676
     - 1.993
     - 1.662
   * - 8
     - 1.307
     - 1.175
     - 1.609
   * - 9
     - 3.102
     - 3.537
     - 3.385
   * - 10
     - 2.783
     - 3.114
     - 2.774

The next table gives the other figures of the same runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - band
     - 5
     - 7
     - 3 (2 in seeds 2, 8 and 10)
   * - bench current (uA)
     - 279.0 to 281.5
     - 214.9 to 216.5
     - 310.3 to 337.5
   * - frequency (MHz)
     - 798.2 to 804.8
     - 797.7 to 800.9
     - 798.1 to 804.8
   * - nominal spacing error (ps)
     - 0.287
     - 0.340
     - 0.221
   * - node edges, worst sample (ps)
     - 6.67
     - 7.61
     - 6.39
   * - CPU minutes a sample
     - 1.40 to 1.88
     - 1.25 to 1.75
     - 0.75 to 0.90
   * - CPU minutes, sample 1 with the nominal circuit
     - 3.53
     - 3.21
     - 1.74

Every sample meets the 6 ps row at every corner, with 3.54 ps the worst
(ss, seed 9). The nodes' own rising edges read up to 6.67, 7.61 and 6.39 ps
in the same runs, over 6 ps in some samples at each corner, which is why a
phase is defined at the crossing of p(k) with p(k+4) (section 1). At ff the
ring's band 2 and band 3 both reach 800 MHz inside the taps, and the
calibration rules pick band 3 for most samples and band 2 for three.

On the ring, phase buffers, bias and V-to-I of commit 0962620 (the bank
before the all-MIM change and the unit current that follows temperature),
the bench of commit 3724024 read 0.88 to 2.13, 0.82 to 1.92 and 0.70 to
2.26 ps at tt, ss and ff, with the same seeds, and node edges up to 5.34,
6.85 and 4.88 ps. Between the two runs the bench changed only in its
comments, so the wider spread is the ring's and its bias's. Which of their
changes gives it was not run apart.
