# Band sweep window too short for band 0 at ss

The first band sweep of the phases bench stepped the band code upward from
band 0, which also carried the ring's start-up and was read from 6 to 8.5 ns.
At ss (1.71 V, 125 C) sample 1 of `signoff sim signoff/pll.toml phases
--corner ss --samples 2` stopped with "no edge train has a whole period
between 6e-09 s and 8.5e-09 s". Band 0 runs near 440 MHz there, a 2.27 ns
period, and eight phases need a window of 9/8 of a period (2.55 ns) before
one of them holds a whole period.

The sweep now starts in band 7, which is fast and settles soonest, and reads
it from 7 to 9 ns. It then steps down every 4 ns and reads each band from
1 ns after its step, which holds a whole period down to 375 MHz. Band 0 comes
last with a 6 ns segment, which holds one down to 225 MHz. In the ten-sample
run at ss (`signoff sim signoff/pll.toml phases --corner ss`) every sample
then read band 0, between 420.4 and 440.7 MHz.

The bench no longer sweeps the band code in one run. Each band now has its
own transient, started from a settled run's end state and read over its
first settled periods (failure note "Phase runs read before the ring had
settled").
