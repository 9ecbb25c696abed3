# phases: start run's saved tail too short at ss, -40 C

In the crossing run `signoff sim benches/crossings.toml phases --corner
ss_cold --samples 3` of commit 29b7e0a, sample 2 exited 1: "sample_start:
not settled by 40 ns (the period never holds within 0.20% for 5 cycles in
4 periods)". The start run (band 4 at the mid tap) keeps only its last
12 ns, and the check reads the last six rising edges of out0. At ss,
-40 C band 4 runs at 477 MHz there, with a 2.095 ns period, so the 12 ns
tail held five edges (29.71 to 38.09 ns) and four periods. Those four
agreed within 0.4 %, one output step, so the ring had settled; the window
was too short to show it.

The start run of the phases bench and of the ring_phases bench now keeps its
last 16 ns, which holds six edges down to 375 MHz. The run's length and
the settling rule are unchanged.
