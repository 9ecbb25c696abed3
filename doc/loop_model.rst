=====================================
alfa-lanes loop model
=====================================

1 Model
=======

The loop model judges the loop's bandwidth, phase margin and cold start
from parameters that block runs measure on transistors at each corner. It
has two parts. The sampled loop (``model/loop.py``) is linear and gives the
bandwidth, the phase margin and the jitter transfers at one band, divide
ratio and pump code. The plant (``model/plant.py``) steps the pump, filter,
tune_force, tuning path, ring and divider through one reference period at a
time, and runs the cold start, the agreement with the transistor loop and the
logic bench.

1.1 Sampled loop
----------------

The pump's charge is taken once a reference period as an impulse, so the
open loop is the impulse-invariant sample, at the 20 ns reference period, of
the product of the blocks' transfer functions below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Transfer function
     - Parameters
   * - pump
     - g Icp / 2 pi (A/rad)
     - Icp, the mean of the up and down DC currents of the code at the lock
       vctrl; g, the charge gain on pulses
   * - filter
     - (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
     - R1, C1 and C2 from the filter's admittance
   * - tuning
     - 1 / (1 + s tau)
     - tau, the tuning path's lag at the lock vctrl
   * - oscillator
     - 2 pi Kvco / s
     - Kvco, the slope of the band's curve at the lock vctrl
   * - divider
     - 1 / N
     -

The bandwidth is the closed loop's -3 dB frequency from reference phase to
output phase, and the phase margin is read at the open loop's gain crossover
on the unit circle. The delay from a ring edge through the divider and the
PFD to the pump (about 0.55 ns at tt) is left out of the sampled loop. At the
1 MHz crossover it is worth 0.2 degrees.

1.2 Plant
---------

The plant holds vctrl, the C1 voltage and the tuned voltage, the ring's
frequency being the band's curve at the tuned voltage. Over each interval of
constant pump current the filter is solved in closed form, so vctrl runs as
a line plus one exponential, and the tuned voltage follows vctrl through one
pole at the lag for its present value, also in closed form. The pump's
currents are the DC currents times g. The net charge at equal phase, g Icp
times the PFD offset, is spread over the reset pulse, and with it the loop
settles with fdiv early by that offset.

2 Block parameters
==================

The model bench (``signoff sim signoff/pll.toml model --corner C``) makes the
block runs below at its corner and writes them to
``model/params/C.json`` when ``MODEL_WRITE_PARAMS=1``.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Run
     - Circuit and drive
     - Parameters
   * - taps
     - bias, tune_force, pump, filter and V-to-I, three tap steps
     - tap voltages, 1 % settling of vctrl
   * - bands
     - bias, V-to-I, ring and eight loaded phase buffers, vctrl held at
       0.45 V, the three taps and 1.35 V, band code stepped down from 7
     - every band's frequency at each point, ring start time
   * - tuning
     - the same ring in band 4, a 10 mV vctrl step at each of those points
     - lag, 50 % and 90 % times of the ring's frequency
   * - pump
     - bias and pump, DC sweep of vctrl at every code, up then down
     - up and down currents
   * - filter
     - filter with pump, tune_force and V-to-I on vctrl, AC 10 kHz to
       25 MHz at the mid tap
     - R1, C1, C2
   * - pump pulse
     - divider clocked at N = 15 through a phase buffer driving fdiv, the
       reference through two kit inverters, PFD and pump at code 3 into
       vctrl held at the mid tap
     - charge gain g, PFD offset, reset pulse
   * - divider
     - phase buffer, prescaler and counters at 800 MHz, N = 15
     - delay from clock to fdiv

The tuning run reads the lag as the first moment of the ring's frequency
step. A line through the ring's edge count before the step and one through
it 30 to 60 ns after give two phases, and the lag is the time by which the
second trails an instant step of the same size. This is the delay that the
tuning path adds in the loop well below its own corner. The lag follows
vctrl alone (7.21, 7.23 and 7.24 ns in bands 5, 2 and 7 at 0.955 V, tt),
and a step of a hundredth of the period reads it within 0.6 % of a
two-hundredth, where a fiftieth reads it 4 % long.

The pump pulse run places the reference 1 ns ahead of an fdiv edge and moves
it 0.3 ns later in each of seven cycles, so the phase error falls from about
+0.9 to -0.9 ns. A line is fitted to the charge a cycle on each side through
the errors of at least 0.15 ns. g is the mean of the two slopes over the DC
currents, and the PFD offset is the mean of the two lines' values at zero
error over their slopes, the up pulse beyond the phase error. The reference
and fdiv reach the PFD as in the core, because the PFD answers their edges
about 10 ps apart, which equal drivers do not show. vctrl is held by a
source, because on the filter the pump's own output capacitance would pass
part of each cycle's charge on to the next.

3 Agreement with the transistor loop
====================================

The agreement bench (``signoff sim signoff/pll.toml agreement --corner C``)
starts the whole core on transistors in lock at N = 15 with fdiv about
500 ps late, and runs the plant from the same vctrl, ring frequency and
phase error. Both give the phase error at every reference edge, edge 0
being the step. model_error_pct is the worst of the four parts below, each
in percent, against the row model_agreement (at most 20 %).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Definition
   * - gap
     - largest difference of the two sequences over the edges up to the
       later first peak, over the step
   * - peak height
     - difference of the first peaks' heights over the transistors' height
   * - peak time
     - the larger of the two ratios of the first peaks' times, less one
   * - zero time
     - the larger of the two ratios of the first zero crossings' times, less
       one

The first peak is the largest error of the opposite sign after the first
zero crossing, and its time and height are the top of a parabola through
it and the samples either side. The zero crossing is interpolated between
the two edges around it. A time is counted in reference periods from the
step, so a loop 1.25 times too fast or too slow reads 25 % either way. On
ideal type-II responses of damping 0.7 the gap alone read 12.2 % for a
natural frequency 1.25 times off and 5.9 % for a first peak 28 % higher,
where the time and height parts read 25.0 and 28.0 %.

4 Results
=========

4.1 Block parameters
--------------------

The next table gives the parameters that the model took up, from the model
bench at each corner (``MODEL_WRITE_PARAMS=1 signoff sim signoff/pll.toml
model --corner C`` on commit 0f4ce5f, 2026-12-22). The lag is given at the
ends of the tuning window and at the mid tap.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss
     - ff
   * - tuning lag at 0.45 V (ns)
     - 12.32
     - 12.24
     - 11.85
   * - tuning lag at the mid tap (ns)
     - 7.40 (0.898 V)
     - 9.04 (0.855 V)
     - 5.85 (0.942 V)
   * - tuning lag at 1.35 V (ns)
     - 6.94
     - 9.03
     - 5.45
   * - 50 % and 90 % times at the mid tap (ns)
     - 6.39, 14.03
     - 7.80, 16.54
     - 4.84, 10.59
   * - charge gain g on pulses
     - 0.999
     - 0.999
     - 0.996
   * - PFD offset (ps)
     - 11.81
     - 17.01
     - 10.90

The other parts that the loop was suspected of leaving out were checked on
the agreement's transistor run at tt (commit c72802d). The filter's
admittance follows the fitted R1, C1 and C2 within 0.2 % and 0.1 degrees from
10 kHz to 3 MHz, so C1 is the capacitor drawn. The up and dn pulses of that
run, put through the pump's DC currents and the fitted filter, give vctrl
within 0.08 mV of the run's at every reference edge, where vctrl moves by
4.2 mV. The ring's frequency in every divider cycle follows the band's curve
at vctrl passed through the lag within 10 ppm. The pump's charge a second of
phase error is its DC current within 0.5 %. The delay from a ring edge to
the pump (divider 0.40 ns, PFD 0.15 ns at tt) is worth 0.2 degrees at the
crossover.

4.2 Bandwidth and phase margin
------------------------------

The next table gives the model bench's loop figures over every band that
reaches each target from N = 12 to 16, from the same runs. The worst figures
take the trim's count difference one count either side. The previous model,
without the lag and the pulse measurements, read 57.85, 55.15 and 58.42
degrees of least margin at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - bandwidth_mhz
     - 1.490 to 1.811
     - 1.458 to 1.889
     - 1.475 to 1.770
   * - phase_margin_deg
     - 54.50 to 56.61
     - 50.91 to 55.38
     - 55.06 to 56.79
   * - bandwidth_worst_low_mhz
     - 1.460
     - 1.458
     - 1.475
   * - bandwidth_worst_high_mhz
     - 1.847
     - 1.894
     - 1.883
   * - phase_margin_worst_deg
     - 54.50
     - 50.91
     - 55.06

Against the same loop without it, the tuning lag costs 2.1 to 3.8 degrees at
tt, 2.5 to 4.3 at ss and 1.8 to 3.5 at ff, most near the bottom of the tuning
window, where it is longest. The least margin at ss, 50.91 degrees, is band 7
at N = 13, locked at 0.535 V.

4.3 Agreement
-------------

The agreement bench ran at tt on commit 5f9bf16 and at ss on commit 0f4ce5f,
whose model is the same (``signoff sim signoff/pll.toml agreement --corner
C``, 2026-12-22). Each made its own block runs, which read the parameters
above. The next table gives the first zero crossing and first peak
of both sequences, in reference periods after the step, and the four parts
of model_error_pct. The rows marked earlier model give the model without the
lag and the pump pulse run, recomputed on the same transistor sequences.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - tt
     - ss
   * - band, code, start vctrl, first error
     - 5, 3, 0.8316 V, 503 ps
     - 7, 2, 0.7813 V, 490 ps
   * - transistors: zero crossing, first peak
     - 12.41, -117.3 ps at 22.61
     - 12.63, -120.3 ps at 21.77
   * - model: zero crossing, first peak
     - 12.63, -114.9 ps at 23.21
     - 13.04, -121.9 ps at 23.06
   * - gap, peak height, peak time, zero time (%)
     - 1.3, 2.1, 2.6, 1.7
     - 2.6, 1.3, 5.9, 3.3
   * - model_error_pct (%)
     - 2.62
     - 5.89
   * - earlier model: first peak
     - -92.1 ps at 23.98
     - -88.8 ps at 23.58
   * - earlier model: the four parts (%)
     - 5.8, 21.5, 5.7, 6.8
     - 7.9, 26.2, 8.3, 9.4

The transistor run took 16.4 CPU minutes at tt and 21.4 at ss, and the
whole bench 30.9 and 38.8 on a machine shared with other runs.
