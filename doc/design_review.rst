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
     - The model bench's bandwidth and phase margin after trim in every band
       and N = 12 to 16 at tt, ss and ff (rows loop_bandwidth and
       phase_margin). The trim with its count difference one count either
       side is held by the rows loop_bandwidth_trim_low,
       loop_bandwidth_trim_high and phase_margin_trim at every corner
       (section 5, DR31).
   * - DR2
     - high
     - Bands of 1.3x span and 1.2x steps leave targets that need vctrl
       outside the window.
     - Span of at least 1.45x, steps of at most 1.15x, a fourth search window,
       and a band move when the trim counts do not bracket the target.
     - ring_bands rows band_span, band_step and band_overlap at every corner.
       The loop bench's row loop_vctrl. The model bench trims every band and N
       at each corner, and the logic bench runs the band move on the model.
   * - DR3
     - high
     - A single count of 32 flagged lock, so a railed loop 2.5 % short could
       read as locked.
     - Eight consecutive windows of exactly 32, sampled half a reference
       period from the fdiv edge. Any miscount sets lock_lost.
     - The logic bench's railed-short case (a ring held 2.5 % short must
       never report lock) and the fault logic_lock_tolerance, which widens the
       window and is caught by that case.
   * - DR4
     - high
     - A fixed share mirrored 30 to 100 times from a 10 uA branch gives 10 to
       34 ps of jitter.
     - The fixed share has its own res_high_po-degenerated source.
     - The model bench's jitter estimate by source and by device at tt, ss
       and ff (row jitter).
   * - DR5
     - medium
     - No transistor run divided by 5, so the swallow counter and mc timing
       never ran.
     - The agreement run is at N = 15, and a divider bench counts every N.
     - divider bench, row divider_count, N = 12 to 16 at every corner. The
       agreement bench runs the transistor loop at N = 15.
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
     - The logic bench's cases of an N write while locked and a loss of lock.
   * - DR8
     - medium
     - The search's last code was never measured, and a dead V-to-I clamped
       the pump code silently.
     - A fourth window measures the final code. cal_error comes only from
       measured counts, trim_error from a difference outside the table.
     - tests/test_calibration.py, and the logic bench's cases of a dead V-to-I
       and of targets beyond the first and the last band.
   * - DR9
     - medium
     - With each pair starting equal, the pseudo-differential ring is an even
       loop that can latch at power-up.
     - One pair is held apart while en is low.
     - ring_start bench, row ring_start, at every corner. The crossings were
       run once outside CI (section 4).
   * - DR10
     - medium
     - The transistor loop takes 13 to 28 minutes, near the CI budget.
     - Runs start near lock and simulate a few microseconds. The tt run is
       timed first.
     - The loop bench prints its CPU time (cpu_min) and runs the two-run
       scheme at every corner (DR21). The whole transistor loop stays
       ``make loop``.
   * - DR11
     - low
     - Loaded buffers take 4.0 to 4.3 mW, and minimum-size buffer inputs give
       about 3 ps of spacing error.
     - Buffer power budgeted at 4.3 mW, first stage at least 4.5 um nfet and
       5.5 um pfet.
     - The loop bench's power row, and the phases bench (row phase_spacing).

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
       model reads the measured settling, and its cold start waits for it.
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
       degenerated branch alone. Later the mirror's gate was filtered again,
       behind a switch that ties it to the mirror's diode for 0.2 to 0.4 us
       after the enable ("alfa-lanes blocks and ports", section 3).
     - ring_start bench, row ring_settle (frequency within 1 % in at most
       1 us from the enable) at every corner.
   * - DR15
     - medium
     - At ff the lowest band can reach 600 MHz only below the low tap, so the
       trim rejects a required target at N = 12.
     - The lowest band must be below 600 MHz at the low tap and the highest
       above 800 MHz at the high tap, with count margin, at every corner.
     - ring_bands rows band_low_at_tap and band_high_at_tap. The model bench
       trims N = 12 to 16 at each corner.

3 Review of the first loop
==========================

The first loop, locked at tt on transistors, was reviewed by reviewers who had
not designed it. Each entry below is the failing case that the review showed,
the fix, and the test or run that covers it now. The figures of each row at
tt, ss and ff, with the run that made them, are in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR16
     - high
     - The oscillator's gain near 800 MHz was 536 MHz/V at tt, each band
       spanned 1.6 to 2.4x, and the trim landed on pump code 0 with no code
       below it, so a gain a little above tt's at the fast crossing stopped
       calibration with trim_error.
     - A larger, degenerated fixed share and a degenerated tuning path bring
       the gain to 300 to 400 MHz/V at tt with spans near 1.5x. The pump
       gives (2 + code) x Iu, and the trim table (product 200) puts tt near
       the middle of the codes.
     - ring_bands rows oscillator_gain (the slope at the lock point, tt),
       band_span and band_step at every corner. The model bench's
       bandwidth and phase margin after trim in every band and N = 12 to 16
       at tt, ss and ff, which fail on a trim outside the table. The trim at
       the crossings (section 4).
   * - DR17
     - high
     - Header, footer and buffer offsets put the worst phase spacing near or
       over 6 ps, and only p0 and p4 carried hold devices.
     - Headers and footers at about twice minimum length with matched
       mirrors, buffer first stage 9/11 um, and a dummy hold device on every
       node. Later the row was missed again at tt and ss (6.30 and 7.51 ps):
       the ring's stage and latch devices let its two transitions slip
       against each other. Each buffer now switches at the crossing of its
       node with the opposite one, where the slip cancels (failure note
       "Phase spacing over 6 ps in some mismatch samples").
     - phases bench, row phase_spacing, 10 fixed-seed samples at every
       corner, each sample tuned by the calibration rules, with the spacing of
       the circuit without mismatch printed apart by the first sample of each
       corner. tests/test_phases.py.
   * - DR18
     - high
     - The top band reached 922 MHz at ss, which leaves no margin for the
       drawn ring or for the trim's one-band move.
     - The ring carries the wire loads of a first placement (15 fF a node,
       blocks section 4). Its switches share their drain between two
       fingers, and every band capacitor is MIM. Its header is 2.7 times
       its first width and its footer 1.06 times, because the top band at
       ss and the high tap at ss and -40 C are limited by the pull-up side
       and the gain at tt by the pull-down side. The top band reaches
       1017 MHz at ss in the schematic with 386.8 MHz/V at tt, and 828.9 MHz
       at the high tap at ss and -40 C (ring_bands and ring_top through
       signoff, commit f447c64, 2026-12-22).
     - ring_bands rows range_high and band_high_at_tap at ss, and
       band_low_at_tap at ff, ring_top row band_high_at_tap_cold. The
       extracted ring is run with the layout.
   * - DR19
     - high
     - The pump woke 0.3 to 0.5 us after en_pump, because its mirrors were
       shut off while disabled.
     - The mirrors and the replica amplifier stay biased while en is low,
       and the PFD is held in reset so that both currents go to the dump.
     - pump_wake bench, row pump_wake (at most 60 ns) at every corner.
   * - DR20
     - high
     - The lock test called creeping, wandering and double-edged loops
       locked, and a spur was printed for an unlocked run.
     - Lock needs the phase inside 50 ps at every edge of the window, the
       two half-window means within 5 ps, one fdiv edge per reference edge,
       N oscillator edges per fdiv period and the frequency within 100 ppm.
       The spur is taken only from a window that passes that test.
     - tests/test_lock.py (each failing case of the review, both signs or
       orders) and tests/test_spur.py (no spur from an unlocked report).
   * - DR21
     - high
     - No loop ran at ss or ff, because the whole transistor loop needs one
       to three CPU hours a corner.
     - The loop bench runs the two-run scheme at every corner: a settling
       run with an XSPICE oscillator and divider fitted at the corner and
       the PFD, pump, filter, tune_force and bias on transistors, then ten
       reference cycles on transistors alone started in lock, with the count
       and the sign of the correction checked. ``make loop`` keeps the whole
       transistor loop.
     - loop bench at tt, ss and ff (rows lock_typical, lock, loop_settling,
       loop_count, loop_correction, loop_vctrl, reference_spur and power).
       The whole-loop runs are recorded in "alfa-lanes closed-loop runs".
   * - DR22
     - medium
     - The calibration rules had no tests that a changed offset, a flipped
       band move or a tie sent upward would fail.
     - Known-answer cases for the window count, the band search, the pump
       code and the whole calibration, with ties, both band ends and every
       error path.
     - tests/test_calibration.py, and the logic bench's cases, which hold the
       RTL to the same rules.
   * - DR23
     - medium
     - The oscillator benches passed on a missing p4, a wrong mode, a
       drifting frequency and a window-mean gain.
     - A missing edge fails, ring_bands checks p4 against p0, ring_start
       judges settling against an independent reference run at 1 %, and the
       gain is the slope at the lock point.
     - tests/test_bands.py and tests/test_phases.py (antiphase and settling
       cases). ring_bands row ring_antiphase, ring_start rows ring_start and
       ring_settle.
   * - DR24
     - medium
     - The tuning path ran through minimum-length lvt devices with no
       degeneration, and the mirrors shared by every stage carried all of its
       noise.
     - Tuning and mirror devices at longer lengths with resistor
       degeneration, and footers degenerated in every stage.
     - The model bench's jitter estimate by source and by device at tt, ss
       and ff (row jitter). tests/test_jitter*.py.
   * - DR25
     - medium
     - The first loop settled with a static phase offset of -40 ps that was
       not explained.
     - The settling run saves up and dn, and the offset is read from their
       widths and from the pump's net charge a cycle.
     - pump_wake row pump_net_charge at every corner. The loop bench prints
       settling_phase_offset_ps. "alfa-lanes closed-loop runs" explains the offset.
   * - DR26
     - medium
     - The block benches took 4 to 23 CPU minutes a corner and the whole CI
       run 77 minutes.
     - One transient per band with vctrl stepped, KLU, a step of a
       fiftieth of a period for frequency work (a hundredth below 0 C, where
       it runs faster), merged dummy devices, and transistor runs sized from
       measured settling.
     - Every command bench prints cpu_min. The CI time is given with its
       run.
   * - DR27
     - low
     - Figures were quoted without their runs, a machine path to the kit sat
       in decks and scripts, the passives-against-transistors crossing had
       never run, and a deck substitution could miss silently.
     - Every figure names its run, the kit is read from PDK_ROOT alone and a
       missing PDK_ROOT stops make setup, every crossing is run, and a
       substitution that misses fails.
     - tests/test_deck.py. The crossings table (section 4). No file of the
       repository holds a machine path.

4 Runs at the crossings
=======================

4.1 Present blocks
------------------

Each block's bench was run once outside CI at four crossings that the
specification's ranges allow: slow devices at -40 C and 1.71 V with high
resistors and capacitors (ss_cold), fast devices at 125 C and 1.71 V with
low passives (ff_hot_low), and the passives against the devices both ways,
slow devices at 125 C and 1.71 V with low passives (ss_passive_fast) and
fast devices at -40 C and 1.89 V with high passives (ff_passive_slow). The
corners are in benches/crossings.toml. Each run was ``signoff sim -j 1
benches/crossings.toml BENCH --corner CROSSING`` (``--samples 3`` for
phases) on 22 December 2026, on the blocks of commit 29b7e0a: the flat
unit current, the all-MIM ring with a first placement's wire loads, and
the filtered V-to-I. ring_bands ran earlier the same day; model,
ring_start and the others ran from 17:41 to 18:12 UTC. The model run at ss_cold and the
phases run at ss_cold were made again with the two bench fixes below, on
the same blocks. The next table gives what the runs printed. None of them
gates CI, except the pump_net_charge case at ss_cold, which is the row
pump_net_charge_cold.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Bench
     - ss_cold
     - ff_hot_low
     - ss_passive_fast
     - ff_passive_slow
   * - pump_match
     - 2.15 %, Icp 4.33 to 19.9 uA
     - 0.90 %, Icp 4.88 to 22.4 uA
     - 0.87 %, Icp 5.68 to 26.1 uA
     - 1.17 %, Icp 4.00 to 18.3 uA
   * - pfd_reset
     - 269 ps
     - 210 ps
     - 276 ps
     - 162 ps
   * - tap_settle
     - 0.047 to 0.127 us, 0.25 to 0.53 mV; taps 0.510, 0.855, 1.201 V
     - 0.037 to 0.082 us, 0.002 to 0.025 mV; taps 0.515, 0.852, 1.187 V
     - 0.042 to 0.074 us, 0.044 to 0.060 mV; taps 0.490, 0.854, 1.216 V
     - 0.047 to 0.134 us, 0.007 to 0.019 mV; taps 0.605, 0.941, 1.273 V
   * - pump_wake
     - 17.99 ns, **0.245 fC** (missed)
     - 18 ns, 0.072 fC
     - 17.99 ns, 0.090 fC
     - 18 ns, 0.021 fC
   * - divider
     - no miscount, 969 MHz clock
     - no miscount, 1570 MHz clock
     - no miscount, 1304 MHz clock
     - no miscount, 1265 MHz clock
   * - ring_bands
     - 273 to 880.7 MHz, span 1.515 to 1.556, step at most 1.135, taps 280 and 828.6 MHz, band 7 at N = 16, gain 360.5 MHz/V
     - 488 to 1428 MHz, span 1.532 to 1.617, step at most 1.117, taps 505.9 and 1334 MHz, band 3 at N = 16, gain 407.4 MHz/V
     - 460.5 to 1184 MHz, **span 1.423 to 1.432** (missed), step at most 1.111, taps 469.2 and 1142 MHz, band 5 at N = 16, gain 360.3 MHz/V
     - 320 to 1150 MHz, span 1.59 to 1.723, step at most 1.150, taps 349.9 and 1105 MHz, band 6 at N = 16, gain 457.8 MHz/V
   * - ring_start
     - starts in 74.1 ns, settles in 0.245 us, 476 MHz (band 3, 0.9 V)
     - starts in 37.4 ns, settles in 0.151 us, 817 MHz
     - starts in 44.0 ns, settles in 0.191 us, 739 MHz
     - starts in 47.9 ns, settles in 0.135 us, 577 MHz
   * - model (every band and N = 12 to 16 trim inside the table)
     - bandwidth 1.486 to 1.770 MHz, 1.459 to 1.826 MHz one count off, phase margin at least 53.73 deg, jitter 6.58 ps (band 7 only), cold start 16.76 us
     - bandwidth 1.534 to 1.914 MHz, 1.489 to 1.977 MHz one count off, phase margin at least 54.63 deg, jitter 9.54 ps, cold start 16.76 us
     - bandwidth 1.391 to 2.001 MHz, phase margin at least 54.31 deg, jitter 7.59 ps, cold start 16.76 us
     - bandwidth 1.395 to 1.842 MHz, phase margin at least 52.74 deg, jitter 9.90 ps, cold start 16.76 us
   * - phases (3 samples)
     - 3.85, 4.12 and **7.11 ps** (missed in seed 1), band 7
     - 1.74 to 2.52 ps, bands 3 and 4
     - 1.91 to 2.76 ps, band 5
     - 1.55 to 2.20 ps, band 6

Every row is met at every crossing except three. The pump's net charge at
ss_cold is the row pump_net_charge_cold, described in its failure notes.
At ss_passive_fast six of the eight bands span 1.423 to 1.432 across the
0.45 to 1.35 V window, under the band_span row's 1.45; the bands still overlap
by at least 66.5 % and step by at most 1.111, so every frequency from 469.2
to 1142 MHz lies inside the taps of some band. The cause was not run
apart. At ss_cold the first phases sample reads 7.11 ps against the 6 ps
of the phase_spacing row, in band 7 at 1.125 V. The ring alone at ss and
-40 C (``signoff sim -j 1 benches/ring_schematic.toml ring_phases --corner
ss --at temp=-40``, 10 samples, from 18:05 UTC) read at most 3.05 ps, so the
phase buffers' own mismatch is the likelier share; the two benches draw
different devices, so this was not run apart either. The phase buffers are
not part of the drawn ring. The three misses stand in signoff/pending.

The jitter estimates at ff_hot_low and ff_passive_slow, 9.54 and 9.90 ps,
are over the 9 ps stretch goal and inside the jitter row's 12 ps. The
oscillator gain is judged at tt only, because the gain trim takes up the
other corners, so the gains above are printed and not judged. ss_cold now
reaches 828.6 MHz at the high tap in band 7, where the unit current that
followed temperature gave 783.9 MHz and cal_error at N = 16 (section 4.2);
the ring_bands top run and the divider's ring-top run now find their
operating point at ss_passive_fast.

Two runs failed on the bench and not on the circuit, and each has its
failure note. The model bench at ss_cold stopped on a tuning lag that had
not settled in its window at 0.45 V (failure note "model: tuning lag not
settled at ss, -40 C, 0.45 V"); a run that has not settled is now made
again with a window twice as late. The phases bench's second sample at
ss_cold stopped because the start run's saved tail held only five edges of
the 477 MHz ring (failure note "phases: start run's saved tail too short at
ss, -40 C"); the tail is now 16 ns. The model bench cost 14.6 to 18.9 CPU
minutes a crossing and the phases bench 0.73 to 3.64 CPU minutes a sample,
with eight other single-thread simulations on the 8-core machine.

4.2 Blocks of 21 December 2026
------------------------------

Each block's shortest bench was run once outside CI at four crossings that
the specification's ranges allow: slow devices at -40 C and 1.71 V with high
resistors and capacitors (ss_cold), fast devices at 125 C and 1.71 V with
low passives (ff_hot_low), and the passives against the devices both ways,
slow devices at 125 C and 1.71 V with low passives (ss_passive_fast) and fast
devices at -40 C and 1.89 V with high passives (ff_passive_slow). The corners
are in benches/crossings.toml, and each run was
``signoff sim benches/crossings.toml BENCH --corner CROSSING`` on 2026-12-21,
the oscillator benches on the ring and V-to-I of 05:13. The next table gives
what those runs printed. None of them gates CI, except the pump_net_charge
case at ss_cold, which is kept as the row pump_net_charge_cold.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Bench
     - ss_cold
     - ff_hot_low
     - ss_passive_fast
     - ff_passive_slow
   * - pump_match
     - 2.05 %, Icp 2.84 to 13.0 uA
     - 1.09 %, Icp 5.23 to 24.0 uA
     - 0.86 %, Icp 6.08 to 28.0 uA
     - 1.21 %, Icp 2.62 to 12.0 uA
   * - pfd_reset
     - 269 ps
     - 210 ps
     - 276 ps
     - 162 ps
   * - tap_settle
     - 0.045 to 0.103 us, 0.23 to 0.27 mV
     - 0.027 to 0.064 us, 0.037 to 0.050 mV
     - 0.047 to 0.057 us, 0.035 to 0.079 mV
     - 0.047 to 0.115 us, 0.031 to 0.041 mV
   * - pump_wake
     - 18 ns, **0.144 fC** (missed)
     - 18 ns, 0.069 fC
     - 18 ns, **0.131 fC** (missed)
     - 18 ns, 0.030 fC
   * - divider
     - no miscount, 955 MHz clock
     - no miscount, 1565 MHz clock
     - **no figure**, no operating point in the ring-top run
     - no miscount, 1306 MHz clock
   * - ring_bands
     - **high tap 783.9 MHz** (missed), other rows met
     - 460 to 1423 MHz, span 1.54 to 1.63, step at most 1.13, high tap 1360 MHz, gain 411 MHz/V
     - **no figure**, no operating point in the top run (see below)
     - 301 to 1188 MHz, span 1.62 to 1.81, step at most 1.145, high tap 1064 MHz, gain 505 MHz/V
   * - ring_start
     - starts in 38.0 ns, settles in 0.121 us, 464 MHz (band 3, 0.9 V)
     - starts in 24.2 ns, settles in 0.094 us, 791 MHz
     - starts in 30.5 ns, settles in 0.117 us, 698 MHz
     - starts in 25.2 ns, settles in 0.089 us, 555 MHz
   * - model (trim in every band, N = 12 to 16)
     - **cal_error at N = 16**, band 7 short of 800 MHz at the high tap; N = 12 to 15 trim inside the table, bandwidth 1.39 to 1.71 MHz
     - every band and N trims inside the table, bandwidth 1.36 to 1.95 MHz, phase margin at least 57.7 deg, jitter estimate 10.2 ps
     - not run
     - not run
   * - phases (3 samples)
     - **no figure**, no band reaches 800 MHz at the high tap
     - 2.58 to 3.59 ps (two-input phase buffers; 2.00 to 6.86 ps before them)
     - 3.03 to 4.11 ps (two-input phase buffers; 1.74 to 7.61 ps before them)
     - 2.57 to 3.69 ps (two-input phase buffers; 1.66 to 5.33 ps before them)

The phases runs at ff_hot_low, ss_passive_fast and ff_passive_slow were
made again at 20:37 to 21:05 on 2026-12-21 on the two-input phase buffers
(commit 3660c45), with the same three seeds, and met the 6 ps of the
phase_spacing row in every sample. The phases run at ss_cold was not made
again, because no band reaches 800 MHz at the high tap there.

The ring_start runs at every crossing and the ring_bands runs at the three
crossings other than ss_cold were made the same way at 09:40 to 10:15 on
2026-12-21, on the same ring and V-to-I. The oscillator gain row is judged
at tt only, because the gain trim takes up the other corners, so the gains
above are printed and not judged. At ss_passive_fast the operating point of the
ring_bands top run (band 7, 1.35 V, ring disabled) and of the divider
bench's ring-top run is not found: gmin and source stepping fail, and
ngspice's transient operating point did not end within the bench's 20
minutes. A hand run of the same deck found it by source stepping with
gmin raised to 1e-11 S, and again with a 1e12 ohm shunt on every node
(vbp 0.672 V, vbn 1.121 V), so a solution exists and the solver needs a
start. The ring_start bench's reference run (band 3, 0.9 V) found its
operating point there, and its start from zero volts needs none.

The misses are listed in signoff/pending, each with its cause. At ss_cold
the tap ladder's step shrinks with the bias current, so the high tap sits at
1.083 V and band 7 reaches only 783.9 MHz there, which leaves calibration at
N = 16 with cal_error. The model runs went through the same configuration
(bench model) and cost 13.9 CPU minutes at ff_hot_low. The pump's net charge at
ss_cold and ss_passive_fast is described in its failure note. On the ring
of 03:36, before the held bank plates, the divider counted without a miss at
every crossing and the phases bench read at most 4.50 ps over all four.

4.3 Blocks of the first loop
----------------------------

On the blocks of the first loop, each block's shortest bench was run once at
two crossings: slow devices at -40 C and 1.71 V (ss_cold), and fast devices
at 125 C and 1.71 V (ff_hot_low). Resistors and capacitors follow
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

5 Review of the corners
=======================

The corners step (logic, model, the two-run loop at tt, ss and ff, the
phases bench and three faults) was read by a reviewer with the
specification, the plan and the project, beside probe runs of the ring in
place and a clean-clone CI run. Each entry below is the failing case that
the review showed, the fix, and the test or run that covers it now. No limit
was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR28
     - high
     - Iu was PTAT, so at ss, -40 C and 1.71 V the tap step was 0.228 V, the
       high tap 1.083 V, and band 7 reached 783.9 MHz there against 816 MHz:
       calibration ended in cal_error at N = 16. The top band reached
       950.6 MHz at ss, short of the 1000 MHz margin for the drawn ring, on
       ring-node wire estimates of 5 fF.
     - Iu is the sum of the beta multiplier's rising share and a VGS over R
       falling share, so the tap step stays near 0.34 V from -40 to 125 C,
       and the trimmed gain is still R1 over the ladder resistor. The ring
       carries the wire loads of a first placement (15 fF a node, section 4
       of "alfa-lanes blocks and ports"), an all-MIM bank and a wider
       header. The top band reaches 1017 MHz at ss, and band 7 reaches
       828.9 MHz at the high tap at ss and -40 C.
     - The row band_high_at_tap_cold (ring_top bench at ss and -40 C) in CI.
       ring_bands rows range_high and band_high_at_tap at every corner. The
       ring_bands and model benches at the four crossings (section 4.1).
       ring_bands on the extracted ring waits for the layout.
   * - DR29
     - high
     - The drawn ring's row read the nodes' single-ended rising edges, which
       carry the slip of the ring's two transitions, and read up to 8.00 ps
       at ss in a probe of the ring in place, while the crossings of
       opposite nodes, at which the buffers switch, read 2.12 ps.
     - Phase k of the ring is the crossing of p(k) with p(k+4), the instant
       at which phase buffer k switches. The definition is written in the
       ring phases document ("alfa-lanes ring phases", section 1) and in the
       ring_phases bench, which prints the nodes' own edges beside it.
     - ring_phases on the schematic ring, 10 fixed-seed samples at tt, ss
       and ff, recorded in "alfa-lanes ring phases" section 5.
       tests/test_ring_phases.py. On the extracted ring, the ring_spacing
       row of signoff/ring.toml at every corner and sample ("alfa-lanes
       ring phases", section 4).
   * - DR30
     - high
     - The agreement's model error was the largest gap up to the first peak,
       which passes a loop about 1.45 times too fast or too slow, and the
       transistors' first undershoot was 24 to 28 % of the step against the
       model's 17 to 21 %.
     - The model takes the tuning path's lag at each vctrl, the pump's charge
       on pulses against its DC current, and the PFD offset, each measured
       on transistors at the corner ("alfa-lanes loop model", section 4.1).
       model_error_pct is the worst of four parts: the gap, the first peak's
       height, its time, and the first zero crossing's time. At tt and ss
       the model's first peak reads -114.9 and -121.9 ps against the
       transistors' -117.3 and -120.3 ps, and the model error 2.62 and
       5.89 % ("alfa-lanes loop model", section 4.3).
     - tests/test_model_agreement.py: a natural frequency 1.25 times off in
       either order fails, a first peak 28 % higher fails, and the same
       response passes. The agreement bench at tt, ss and ff (row
       model_agreement).
   * - DR31
     - medium
     - The trim one count off was printed but judged by no row, and DR1's
       entry claimed the bandwidth and margin rows held it.
     - Project rows loop_bandwidth_trim_low and loop_bandwidth_trim_high
       (1 to 3 MHz) and phase_margin_trim (at least 50 degrees) on the model
       bench's worst figures with the count difference one count either
       side. DR1's entry names them.
     - The model bench at tt, ss and ff.
   * - DR32
     - medium
     - The jitter was judged only in the band that calibration picks with
       ideal counts, and the V-to-I's fixed share gave 7.5, 9.5 and 7.1 ps
       of the estimate at tt, ss and ff.
     - The model bench estimates the jitter at N = 16 in every band that
       locks at 800 MHz between the low and high trim taps, each at its own
       pump code, and the row holds the worst band. The fixed share's mirror
       gate follows its diode through a subthreshold filter with a pole at
       100 to 600 Hz, and a switch ties the two for 0.2 to 0.4 us after the
       enable, so a start from rest stays fast.
     - The model bench's jitter by band and by device at tt, ss and ff (rows
       jitter and jitter_stretch). ring_start rows ring_start and
       ring_settle at every corner and at the four crossings (section 4.1).
   * - DR33
     - medium
     - The sign-off's cost was given from runs that shared the machine, and
       each transistor run spent 55 to 75 ns settling the ring before its
       first useful edge.
     - CI is timed only on an otherwise idle machine, and the pending row
       ci:cpu_minutes carries that figure. The loop's and the agreement's
       transistor runs start from the fit run's saved state (section 1.4 of
       "alfa-lanes closed-loop runs"). The loop-filter fault is judged on
       loop_bandwidth_typical, at tt alone, so it reruns one model bench
       rather than three. One transistor deck a corner for the loop and the
       agreement, and a model bench without the jitter runs, are out of
       reach with the locked figure names (loop.* and
       agreement.model_error_pct are two benches, model.jitter_ps is the
       model bench's).
     - The clean-clone CI run's wall time and CPU minutes, bench by bench,
       in the README. The pending row ci:cpu_minutes and its recorded
       attempts.

6 Review of the drawn ring
==========================

The drawn ring was reviewed on 22 December 2026 by a reviewer who had no
part in drawing it, from ``layout/ring.py``, ``layout/devices.tcl``, a
picture of the layout, the schematic and the extraction. The reviewer
re-ran ``ring_phases`` at tt, ss and ff without mismatch, ``ring_bands`` at
tt and ``ring_top`` at ss and -40 C, and made about 25 short phase runs on
copies of the extracted netlist with single parts changed, among them one
extraction with wire resistance (``parasitics = "rc"``). No mismatch
samples, loop, model or agreement runs were made for the review. The
figures below come from the layout as it stood then (commit b7c01ff with
the phase buffer's input estimate), unless an entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR34
     - high
     - Each row's vdd came through one 0.4 um metal 3 riser and each row's
       ground through a 0.23 um first-metal tap strip, both from the left
       end. With wire resistance extracted, the header sources sat 38.7 to
       68.7 ohm from the port and sagged 9.1 to 36.4 mV while the ring ran,
       and the nominal spacing error at tt rose from 1.68 to 5.82 ps at
       800 MHz.
     - Every slice ties its headers' sources on three lines to three
       0.8 um metal 3 straps and to the rail, and three metal 4 stripes run
       along each row, with a ground stripe over each n row and a 0.8 um
       ground column in each slice. Metal 4 spines join the two rows' vdd
       stripes at both ends and their ground stripes at the right end. The
       same extraction with resistance now gives 18.6 to 18.9 ohm from the
       port to every stage's header (commit fac2d49).
     - Not a CI check: the sign-off extracts capacitance only, so the
       supply resistance was read once from an extraction with resistance.
       The stripes' capacitance is in every extracted run.
   * - DR35
     - high
     - The stage switches' poly fingers are 12 um (pfet) and 8 um (nfet)
       long and each is contacted at one end only (3.9 and 2.6 kohm end to
       end). Added as a four-segment ladder to the capacitance-only
       extraction, this moved the ring at tt from 800.1 to 736.3 MHz and
       the top band at ss and -40 C from 861.1 to 788.1 MHz.
     - None taken yet. Contacting each finger at both ends, joined round
       the switch, cost 4 % of the top band at ss and -40 C in the signed
       extraction (823 to 792 MHz against 816 MHz), because that extraction
       carries the extra wiring's capacitance and none of the poly's
       resistance. Shorter fingers (more of them) are the remedy, with the
       sign-off extracting resistance.
     - Open. Named in signoff/pending as layout:switch_gate_resistance.
   * - DR36
     - medium
     - Channel tracks in phase order couple unevenly: 4.45 to 5.19 fF for
       the pairs 0-1, 2-3, 4-5 and 6-7, 2.49 to 3.09 fF for 1-2, 3-4 and
       5-6, and 0.16 fF for 7-0. This pattern gives most of the 1.68 ps
       nominal spacing error at tt; with equal couplings it fell to 1.31 ps,
       and with equal node totals as well to 0.54 ps.
     - Fixed with DR42: each track runs between ground shields, so no
       node track faces another. Spreading the tracks from a 1 um to a
       1.6 um pitch had moved the nominal error at tt from 2.69 to 2.54 ps
       only.
     - The ring_spacing row on the extracted ring (ten samples at tt, ss
       and ff), and the phase_spacing row, which print the nominal error.
   * - DR37
     - medium
     - Node totals differ by 2.07 fF (45.18 fF on p7 to 47.25 fF on p6),
       from drops of 8.8 to 15.8 um and the two edge tracks' single
       neighbour, about 0.39 ps of spacing per fF.
     - Fixed with DR42: the tracks sit by their drops and are cut to equal
       node totals (50.0 to 50.4 fF).
     - As DR36.
   * - DR38
     - low
     - The hold control crosses all eight slices and reaches vbn through
       the 54 fF kick capacitor, putting 0.61 mV of 800 MHz ripple on vbn.
       Decoupling it moved single spacing errors by up to 0.25 ps.
     - None taken.
     - The ring_spacing and phase_spacing rows.
   * - DR39
     - low
     - build/layout/ring.gds held a second top cell, the generated device
       library.
     - ``layout/ring.py`` deletes that cell before writing.
     - The sign-off's DRC and LVS read the one top cell, ring.
   * - DR40
     - low
     - The schematic configuration benches/ring_schematic.toml no longer
       ran: spice/ring.sp lost its wire estimates when the ring was drawn,
       and the bare schematic failed its period check.
     - The configuration was removed. The schematic figures of "alfa-lanes
       ring phases", section 5, name their commit, 29b7e0a.
     - \-

The reviewer found no fault in the bank switches' time constants (6.2 to
6.9 ps at tt and 9.3 to 10.8 ps at ss and 125 C, under 1 % of the period),
in the open plates (0.25 to 1.78 V, never below ground), in the latch-up
tap distances (at most 8.99 um from n diffusion to a p tap and 11.03 um
from p diffusion to an n tap), in the dummies, which have every terminal
on one rail, or in the ports, which are labelled on metal in the top
cell.

7 Later findings
================

Each entry below is a fault found after the reviews above, with its fix and
the check that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR41
     - low
     - With spi_csb high from power-up, reply missed the reset in Icarus, so
       spi_miso stayed unknown.
     - Every SPI flop resets on rst_n alone, a flop on spi_csb restarts the
       bit count, and spi_csb gates spi_miso low.
     - logic_reset, board-idle case.
   * - DR42
     - high
     - A second draw of mismatch samples read 6.18 and 7.24 ps at tt and ss
       on out3 to out4, beside 2.69 ps without mismatch.
     - Ground shields between the channel's tracks, tracks cut to equal
       node totals, stage footer resistors 1.32 um for the top band's
       speed.
     - phase_spacing_second_draw, ring_spacing.
