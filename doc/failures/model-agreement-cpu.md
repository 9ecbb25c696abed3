# Agreement bench takes over 30 CPU minutes a corner

The agreement bench (`signoff sim signoff/pll.toml agreement --corner tt`,
each corner in its own `--out` folder) takes more CPU than the 25 minutes
that the architecture's verification table (section 4) gives it. The next
table splits three runs. The first two were made on the ring that was
committed before the held bank plates, the third on the ring with them.

| Part (CPU min) | tt, old ring | ff, old ring | tt, held plates |
|---|---|---|---|
| Block runs for the model's parameters | 5.8 | 7.3 | 10.9 |
| Fit run, 62 ns of the core with the ring free | 2.4 | 2.5 | 2.7 |
| Transistor run | 24.1 | 25.7 | 36.0 |
| Reference cycles in the transistor run | 28 | 29 | 29 |
| Whole bench | 32.2 | 35.4 | 49.7 |

The third run shared the machine with more simulations than the first two.
Blocks that it had in common with them ran about twice as slowly (the pump
run took 93 s against 45 s), so the machine's load accounts for much of the
rise.

The transistor run must reach the first peak of the phase-step response,
which the trimmed loop (1.4 to 1.8 MHz bandwidth, 58 to 62 degrees of
margin) puts at reference edge 21 to 24. With the ring's start before the
step, the run covers about 680 ns of the whole core at a two-hundredth of
the period. A hand run of the same core at tt showed where the time goes.
30 ns took 67 CPU seconds at that step and 42 seconds at twice the step,
and leaving out the eight sampler loads saved 13 %. The cost follows the
step count, and no part of the core dominates it.

The bench now sizes the run from the model's own predicted peak (1.125 times
its edge, plus two edges), takes the fit run at the transistor run's step
(6.67 ps at 750 MHz in place of 6.25 ps), and ends the fit run 12 ns after
the ring has settled in place of 20 ns. That saves about 10 %.

The transistor run now starts from the fit run's saved state, with its
reference placed at the first fdiv edge, 15 to 16 ns in, in place of the
first fdiv edge after 55 ns (loop runs record, section 1.4), and it ends
half a period after the last edge compared in place of one period later.
The fit run goes on to the first fdiv edge after its window, where it saves
that state. Both versions ran side by side at tt on 2026-12-22 from 03:57
and at ff from 04:53 (`signoff sim signoff/pll.toml agreement --corner C`,
commits c72802d and aa28dbd), on a machine shared with other
work. For the ff runs both copies ended the fit and step decks with
ngspice's `rusage`, whose iteration counts do not depend on the load. The
next table compares them.

| Part | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| Block runs (CPU s) | 330 | 337 | 411 | 412 |
| Fit run (ns) | 47.0 | 54.3 | 47.0 | 54.0 |
| Fit run (CPU s) | 99 | 111 | 104 | 86 |
| Fit run (iterations) | not printed | not printed | 30 280 | 34 268 |
| Step run (ns) | 684.8 | 605.6 | 724.5 | 646.3 |
| Step run (CPU s) | 1216 | 1084 | 1222 | 1137 |
| Step run (iterations) | not printed | not printed | 413 002 | 365 444 |
| Whole bench (CPU min) | 27.5 | 25.7 | 29.0 | 27.3 |

The block runs are the same decks in both, so their difference is the
load. The step run's operating point took 3795 iterations at ff before and
21 after. The transistor sequences agreed within 0.4 ps at every edge at
both corners, and model_error_pct read 5.85 against 5.71 % at tt and 4.42
against 4.27 % at ff, because the model starts from the ring's frequency
just before the step, timed at -11 against -4 ppm and -19 against -13 ppm.

Not fixed. The rest of the step run is set by the loop's response time and
by the step. Each of the five band runs among the block runs waits 40 ring
periods after enabling the ring, about 50 of its 120 ns, before its
first band is read. They took 250 of the 337 CPU s of block runs at tt
above, and a start from a saved state, as in the phases bench, would
shorten them in the model bench too.
