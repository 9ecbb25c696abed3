# phases: low-tap run at ff had no settled stretch

In the CI runs of commits f5a2ab4 and cbd1d2b, sample 10 at ff of the
phases bench exited 1: "the period never holds within 0.30% for 3 cycles
in 6 periods". The run that failed was the band 2 run at the low tap
(0.584 V). It starts from the end state of the start run (band 4, mid tap),
and its length was 6 periods at the run's floor, the mid-tap frequency
over 1.4. The ring at the low tap runs near 670 MHz, so the run held 6
whole periods: 1504, 1499, 1495, 1492 and 1490 ps after the first. The
period was still closing on its end value by 0.1 to 0.3 % a cycle, and the
last three spread by 0.31 %.

The other low-tap runs of the ten ff samples of `signoff sim
signoff/pll.toml phases --corner ff --samples 10` settled, but five of the
ten found their stretch only at cycles 2 to 5 or later, close to the end
of the run. The low tap is the furthest from the state the run starts in,
and the ring draws the least current there, so its nodes come to their new
level slowest.

Each band and tap run now lasts 8 periods at its floor instead of 6. The
settling rule (3 periods within 0.3 %) is unchanged. Sample 10 at ff, run
by hand through scripts/phases.py with the header and netlist that signoff
wrote for it, then read band 2 at 802.3 MHz and a worst spacing error of
3.20 ps.
