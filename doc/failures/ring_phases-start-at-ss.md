# Ring-alone start run not settled at ss

The first ring_phases bench started the ring in band 4 at the mid tap's
current, with p0 and p4 held apart for the operating point, ran it for 25 ns
and kept the last 12 ns. `signoff sim benches/ring_schematic.toml ring_phases
--corner ss --samples 0` stopped with "nominal_start: not settled by 25 ns
(the period never holds within 0.20% for 5 cycles in 5 periods)". Band 4
runs near 552 MHz there, and its periods over the last five cycles were
1804.9, 1807.0, 1808.5, 1809.6 and 1810.3 ps, a spread of 0.3 %.

The start run now lasts 40 ns, as in the phases bench, and read its last
five periods within 0.2 % at ss.

A hand rerun of the nominal phase run at ss (band 7, 225.3 uA) over 96
cycles showed that the ring also keeps drifting after its first settled
stretch. The first five periods that agreed within 0.2 % ran at 798.15 MHz,
and the ring held 796.71 MHz from about cycle 30. The crossings' worst
spacing error read 0.093 ps over the first stretch and 0.067 to 0.075 ps
over every later window of 12 cycles. The phase run therefore lasts 22
cycles and is read over its last five periods, and it fails unless the
eight errors there agree within 0.05 ps with those of the five periods
before.
