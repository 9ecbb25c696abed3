# Ring top run: no operating point at ss with low passives

At the ss_passive_fast crossing (ss devices, 125 C, 1.71 V, low resistors and capacitors) the ring_bands top run and the divider bench's ring-top run (band 7, vctrl 1.35 V, ring disabled at time zero) never start their transient. Dynamic and true gmin stepping fail, source stepping fails, and ngspice's transient operating point did not end within the bench's 20 minutes (`signoff sim benches/crossings.toml ring_bands --corner ss_passive_fast`, 2026-12-21). The same decks find their operating point at tt, ss and ff and at the other three crossings, and the ring_start bench's reference run (band 3, 0.9 V) finds it at this crossing too.

A hand run of the top deck's operating point converged by source stepping in 11 s with gmin raised from 1e-12 to 1e-11 S, and again with a 1e12 ohm shunt on every node, both giving vbp 0.672 V and vbn 1.121 V. A solution exists, so the solver needs a start, most likely near the V-to-I's self-biased fixed share.

Not fixed. The benches need a start for the solver (for example a nodeset on vbp and vbn from the bias run), which must leave the figures at the CI corners unchanged. The case stands in signoff/pending as crossing:ss_passive_fast:operating_point.

On the blocks of commit 29b7e0a (the flat unit current, the all-MIM ring and the filtered V-to-I) both runs find their operating point at ss_passive_fast with no start added: ring_bands printed every band at every tap, and the divider bench counted N = 12 to 16 without a miss on a 1304 MHz clock (2026-12-22, "alfa-lanes design review", section 4.1). Which of those changes made the difference was not run apart, so the row is closed on the runs and not on a known cause.
