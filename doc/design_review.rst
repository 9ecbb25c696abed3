=====================================
alfa-lanes design review
=====================================

1 Review of the plan
====================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each entry below is a failing case that the review
showed by arithmetic, the fix taken into the plan, and the test or run that
covers it now. An entry whose test does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - A 1.7 MHz crossover puts the closed-loop bandwidth at 2.6 to 4.6 MHz
       and the margin near 48 degrees once the resistor, capacitor and trim
       spreads are added.
     - Closed-loop bandwidth centred at 1.7 MHz (crossover 1.05 MHz). Iu of
       2 uA, R1 23 kOhm, C1 28 pF, C2 1.7 pF. Trim taps spaced by a copy of
       Iu through a ladder matched to R1, so the trimmed gain is a resistor
       ratio.
     - Not covered yet. The loop model that carries the bandwidth and margin
       rows is not built (pending). The tt transistor loop runs with these
       values.
   * - DR2
     - high
     - Bands of 1.3x span and 1.2x steps leave targets that need vctrl
       outside the window.
     - Span of at least 1.45x, steps of at most 1.15x, a fourth search window,
       and a band move when the trim counts do not bracket the target.
     - ring_bands rows band_span, band_step and band_overlap at every corner.
       The loop bench prints vctrl at lock. The model and logic cases are not
       built yet.
   * - DR3
     - high
     - A single count of 32 flagged lock, so a railed loop 2.5 % short could
       read as locked.
     - Eight consecutive windows of exactly 32, sampled half a reference
       period from the fdiv edge. Any miscount sets lock_lost.
     - Not covered yet. The logic and its bench are not built (pending).
   * - DR4
     - high
     - A fixed share mirrored 30 to 100 times from a 10 uA branch gives 10 to
       34 ps of jitter.
     - The fixed share has its own res_high_po-degenerated source.
     - The v2i is built that way. The jitter estimate by source belongs to the
       model, which is not built yet (pending).
   * - DR5
     - medium
     - No transistor run divided by 5, so the swallow counter and mc timing
       never ran.
     - The agreement run is at N = 15, and a divider bench counts every N.
     - divider bench, row divider_count, N = 12 to 16 at every corner. The
       agreement run is not built yet.
   * - DR6
     - medium
     - During search and trim the counters see up to 250 MHz, above the stated
       200 MHz.
     - The divider is specified to 1.1 times the ring's highest frequency at
       each corner.
     - divider bench, clocked at 1.1 times the highest band's top frequency
       measured at the same corner.
   * - DR7
     - medium
     - Nothing recalibrates after an N write or a loss of lock.
     - An accepted N write or lock_lost restarts calibration.
     - Not covered yet. The logic is not built (pending).
   * - DR8
     - medium
     - The search's last code was never measured, and a dead V-to-I clamped
       the pump code silently.
     - A fourth window measures the final code. cal_error comes only from
       measured counts, trim_error from a difference outside the table.
     - The rules are in the project's calibration code with unit tests. The
       logic's cases are not built yet.
   * - DR9
     - medium
     - With each pair starting equal, the pseudo-differential ring is an even
       loop that can latch at power-up.
     - One pair is held apart while en is low.
     - ring_start bench, row ring_start, at every corner. The crossings were
       run once outside CI (section 3).
   * - DR10
     - medium
     - The transistor loop takes 13 to 28 minutes, near the CI budget.
     - Runs start near lock and simulate a few microseconds. The tt run is
       timed first.
     - The loop bench prints its CPU time (cpu_min). At tt the whole
       transistor loop took about 62 minutes of CPU for 2.5 us, so the
       bench now stops at 1.8 us and the two-run scheme is due. It is not
       built yet, and the ss and ff runs stop at the bench's time limit.
   * - DR11
     - low
     - Loaded buffers take 4.0 to 4.3 mW, and minimum-size buffer inputs give
       about 3 ps of spacing error.
     - Buffer power budgeted at 4.3 mW, first stage at least 4.5 um nfet and
       5.5 um pfet.
     - The loop bench's power row. The phases bench is not built yet
       (pending).

2 Second review
===============

A second reading of the plan found four more cases. Each held for the plan as
written, and the next table gives what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR12
     - high
     - Unbuffered taps of 150 kOhm steps charge C1 through R1 with a 4.8 us
       time constant, so the trim counts see a fraction of the step and pick
       far too high a pump code.
     - tune_force buffers the selected tap with an amplifier biased from the
       bias block.
     - tap_settle bench, row tap_settle (at most 0.5 us) at every corner. The
       model's use of the measured settling is not built yet.
   * - DR13
     - high
     - en_pump drove nothing, so during the trim the pump pushes up to 7 uA
       into the forced tap and the trim reads the gain 23 % low.
     - charge_pump and pfd gain an en port. With en low both currents are off
       and the PFD is held in reset.
     - tap_settle bench, row tap_hold, with the PFD inputs driven and en low.
   * - DR14
     - medium
     - A fixed share from a mirror filtered below 10 kHz needs over 70 us to
       settle, against a 1 us start-up allowance.
     - The filtered-mirror option is dropped. The fixed share comes from the
       degenerated branch alone.
     - ring_start bench, row ring_settle (frequency within 1 % in at most
       1 us from the enable) at every corner.
   * - DR15
     - medium
     - At ff the lowest band can reach 600 MHz only below the low tap, so the
       trim rejects a required target at N = 12.
     - The lowest band must be below 600 MHz at the low tap and the highest
       above 800 MHz at the high tap, with count margin, at every corner.
     - ring_bands rows band_low_at_tap and band_high_at_tap. Calibration at
       N = 12 and 16 in each corner's model is not built yet (pending).

3 Runs at the crossings
=======================

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow: slow devices at -40 C and 1.71 V (ss_cold), and
fast devices at 125 C and 1.71 V (ff_hot_low). Resistors and capacitors follow
the device corner. The ring_start runs went through signoff sim with --at
(temp and vdd set on the ss and ff corners), the others through ngspice with
the same model files. The next table gives what those runs printed. None of
them gates CI.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Bench
     - ss_cold
     - ff_hot_low
   * - pump_match
     - worst mismatch 0.40 %, Icp 6.2 to 17.3 uA
     - worst mismatch 0.55 %, Icp 12.9 to 36.1 uA
   * - pfd_reset
     - reset pulse 283 ps
     - reset pulse 215 ps
   * - tap_settle
     - settling 0.045 to 0.104 us, tap error 0.23 to 0.27 mV
     - settling 0.027 to 0.064 us, tap error 0.04 to 0.05 mV
   * - bias (operating point)
     - ib_pump 1.45 uA, tap step 0.228 V, taps 0.626 to 1.083 V
     - ib_pump 2.71 uA, tap step 0.361 V, taps 0.493 to 1.215 V
   * - divider (divider alone, 1.87 GHz clock)
     - no miscount for N = 12 to 16
     - no miscount for N = 12 to 16
   * - ring_start
     - starts in the differential mode, 12.2 ns to full swing, frequency within 1 % in 0.30 us
     - starts in the differential mode, 5.7 ns to full swing, frequency within 1 % in 0.19 us

The ss_cold pump current is 22 % below its tt value, because the bias
current follows the beta multiplier. The gain trim absorbs it, since the tap
step scales with the same current. The ss_cold reset pulse leaves 17 ps below
the 300 ps limit of the pfd_reset row.
