# ring_bands at ff timed out in CI

The CI run of commit 0962620 in a clean clone (2026-12-21, 16:32) ended
with ERROR in its spec check: the ring_bands command at ff had not finished
after the bench's 20 minutes, so range_low, range_high, band_overlap,
band_span, band_step, band_low_at_tap, band_high_at_tap and ring_antiphase
had no value at ff. Its five point runs were still going; the fourth
started at 19 minutes. Every other row was judged.

## Cause

The bench ran as long as it did for two reasons. The two-input phase
buffers of that commit add about a tenth to every run of the ring (a phases
deck of 20 ns: 47.7 against 43.2 CPU s, run side by side). The machine was
slower as well: the loop bench's settling run, which holds neither ring nor
buffers, took 0.18 to 0.23 CPU s a simulated ns against 0.13 to 0.15 in the
CI run of commit ab0c1e3 the same morning, and a phases deck of that run
took 43 CPU s by hand against the 25.5 s that the run printed. The bench's
time-out of 20 minutes had been set near what it took before.

## Fix

Each command bench's time-out is now about twice the longest wall time
that a CI run has shown of it: ring_bands 45 minutes, ring_start, phases
and divider 30, pump_wake 20, model 60 and agreement 120. No deck changed.
