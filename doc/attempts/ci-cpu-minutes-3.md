# CI cost, attempt 3: the model's side runs on idle cores only, a faster noise reader

Row: ci:cpu_minutes.

## What was changed

Commit 0962620, 2026-12-21.

- The model bench's block runs beyond the first go side by side only while
  the machine has an idle core (`model.blocks.SideBySide`, read from the
  kernel's count of runnable tasks). The agreement bench, whose transistor
  run is the longest chain of the sign-off, still runs its block runs side
  by side at once. Only the order in time changes; every deck is the same.
- The noise reader found each device's parts by comparing every pair of
  about 3350 vector names, 4.75 s of Python for each of the 24 points of the
  frozen ring. It now reads them from each name's prefixes in one pass,
  0.16 s a point, with the same tables (a pytest case checks both ways
  against each other). That is about 1.8 minutes less wall time in every
  model run. ngspice's CPU time, which the benches print, does not include
  it.

The same commit took the two-input phase buffers into the core, which add
about a tenth to every run that holds the ring (a phases deck of 20 ns took
47.7 against 43.2 CPU s, the two run side by side).

## What the sign-off printed

The CI run of commit 0962620 in a clean clone (started 16:32) ended with
ERROR: ring_bands at ff ran past its 20-minute time-out (failure note
"ring_bands at ff timed out in CI"). Its rows took 77 minutes. Its benches
printed about 560 CPU minutes for the rows (agreement 190, loop 122,
phases 88, model 81, ring_bands 22 without ff, ring_start 20, divider 19,
pump_wake 18). The run was stopped during its fault stage.

The settling run of the loop bench, which holds neither ring nor buffers,
took 0.18 to 0.23 CPU s a simulated ns against 0.13 to 0.15 in the CI run
of commit ab0c1e3 that morning, and a phases deck of that run took 43 CPU s
when rerun by hand against the 25.5 s that the run printed. The machine ran
about half as slow again, so this run's CPU minutes cannot be set against
the last run's. On its own evidence the side-by-side change did not start
the agreement run at ff sooner: the ring_bands runs, which hold the first
slots, took 14 to 15 minutes at tt and ss against 11 to 12.

## What it showed

The sign-off's cost is set by runs that the specification and the benches'
purpose fix, each at three corners:

| Part | Simulated on transistors | CPU minutes a corner |
|---|---|---|
| agreement transistor run, N = 15, 29 reference cycles | about 0.70 us | 27 to 40 |
| loop bench transistor run, N = 16, ten reference cycles | about 0.32 us | 12 to 18 |
| model bench, run again by the model fault | block runs and jitter runs | 15 to 34, twice |
| phases bench, ten samples | ring and buffers at 800 MHz | 12 to 40 |

The transistor runs hold every point at the 6.67 ps step (a two-hundredth
of the period), at 2.4 to 3.5 CPU s a simulated ns, because a hundredth
moves the ring by about 500 ppm (attempt 2). These parts alone came to
about 270 CPU minutes over the three corners in the CI run of commit
ab0c1e3 and about 420 in that of commit 0962620, before ring_bands,
ring_start, divider, pump_wake, the decks, the block runs of the agreement
and the loop bench's calibration and settling runs. Near 200 CPU minutes is
therefore out of reach with these benches on this simulator, and so are 60
minutes on 8 cores: the agreement run at ff starts behind the first eight
runs and needs about 40 minutes of one core, and the model fault then runs
the model bench at two corners and then the third.

## The same decks again, with the time-outs raised

Commit aef21f1 raised the command benches' time-outs to about twice the
longest wall time seen (ring_bands 45 minutes), and changed no deck. Its
CI run was cut off when the machine was shut down. The CI run of commit
8f0c339, in a clean clone with an empty HOME, started at 19:00 on
2026-12-21 and ended with SIGNOFF OPEN (exit 0) after 5646 s, 94 minutes:
68 for the rows and 25 for the faults. Its rows printed the same figures
as the run of commit 0962620. Its benches printed about 468 CPU minutes
for the rows (agreement 154, loop 106, phases 75, model 57, ring_bands 27,
ring_start 16, pump_wake 16, divider 16; the deck benches print none) and
60 more for the model fault at three corners. From 20:16 on, three whole
loop runs (`make loop`) shared the machine with the fault stage.
