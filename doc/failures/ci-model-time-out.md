# model timed out in the landing CI run

The landing CI run of commit b67fa48 (2026-12-24) ended with exit 1 after
7131 s: the model bench at ff had not finished after its 60 minutes, so
loop_bandwidth, phase_margin, jitter, cold_start and the trim rows had no
value at ff. Every other row was judged, and only the pending rows failed.

## Cause

The model bench ran its block runs beyond the first only while the machine
had an idle core (record "CI cost, attempt 3"). In a sign-off run every
core is taken by other benches, so the runs went one at a time: in the
clean-clone CI run of commit b71c2d8 the model's block runs at tt took from
00:22 to 01:11 one after another, and its jitter runs, also one after
another, took it past 60 minutes. The agreement bench made the same block
runs again at each corner, beside it.

## Fix

Commit 22f92cf: the model and agreement benches of a corner share one set
of block runs, made side by side at once by whichever starts first and read
by the other, and both benches take 120 minutes. Commit 19325e2 runs the
bands' jitter runs side by side. In the clean-clone CI run of commit
0487cb2 the model bench took 26.6 to 44.0 minutes at the three corners
(from its start to its figures), with the machine slower than usual.
