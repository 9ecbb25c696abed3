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

Not fixed. Now that the held plates have removed the ring's creep (12 ppm
before the step at tt), the ring could run for less than 50 ns before the
reference is placed, in the fit run and in the transistor run alike, which
would save a further 8 % or so. The rest is set by the loop's response time
and by the step.
