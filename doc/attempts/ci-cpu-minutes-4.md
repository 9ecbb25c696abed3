# CI cost, attempt 4: one set of block runs a corner, the jitter runs side by side

Row: ci:cpu_minutes.

## What was changed

Commit 22f92cf, 2026-12-24.

- The model and agreement benches ran the same block decks at each corner
  (taps, bands, tuning, pump, filter, pulse and divider runs), each in its
  own run folder: in the CI run of commit b71c2d8 the decks of the two
  benches differed only in the paths of the header and cell files, whose
  texts differed only in the cells' title line. Now the first of the two
  to start makes the runs side by side and writes their table under a
  digest of the header, the cells without comment lines, the sources
  (alfa_lanes, model, spice and benches) and the corner's settings; the
  other waits for the table and names the folder whose decks gave it
  (`model.blocks.shared_parameters`). A table written for model/params
  (`make params`) comes from runs made for it.
- The model's block runs no longer wait for an idle core (attempt 3). In the
  landing CI run of commit b67fa48 that wait made the model's runs go one
  at a time while the sign-off filled every core, and the model bench at
  ff ran past its 60-minute limit. Both benches now take 120 minutes.

Commit 22f92cf's model bench at ff read the agreement's table and printed
the same figures as the same bench had from its own runs, in 30.1 CPU
minutes against 67.8 (`signoff sim signoff/pll.toml model --corner ff`,
2026-12-24, beside other simulations).

In the clean-clone CI run of commit 0487cb2 (2026-12-24, from 06:20 UTC)
each corner's model bench made the runs and the agreement bench read them.
The model printed 152.5 and the agreement 86.7 CPU minutes, 239.2 in all,
against 211.8 (88.3 and 123.5) in the run of commit 185bcc6; but the whole
machine ran slower in that run: pump_wake, which holds no part of the
ring, printed 10.5 CPU minutes against 7.0, and every bench printed 1.45
to 1.9 times its figure of the run of 185bcc6. At that ratio the two
benches cost about 50 to 75 CPU minutes less than before. The run took
113.7 minutes and 700 CPU minutes, 20.6 of the minutes in the fault stage,
where the model bench at tt runs alone behind the patched loop filter and
its jitter runs went one after another.

## The jitter runs side by side

The model bench's jitter estimate runs, for each band that locks at 800 MHz
between the taps, a free run and a kicked run of the ring, after one
settling deck and before one deck of frozen rings. The bands' free runs do
not depend on each other, nor do their kicked runs, so each group now goes
side by side, one ngspice thread a band (`model.jitter.measure_rings`);
every deck is the same, and the bench prints the free and kicked runs' CPU
time for the bands together.

The model bench at tt with this change (`signoff sim signoff/pll.toml model
--corner tt`, 2026-12-24 from 08:15 UTC, alone on the machine) printed every
figure as the CI run of commit 0487cb2 had, and took 10.5 minutes from start
to end, block runs included; its jitter runs took 12.7 CPU minutes (17.8
in that CI run, where the machine was loaded). No clean-clone CI run has
been made with this change.
