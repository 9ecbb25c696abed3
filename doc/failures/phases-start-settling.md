# Phase runs read before the ring had settled

The phases bench enabled the ring 0.5 ns into each run and read the band
sweep from 7 ns and the phase spacing from 6 ns. After the ring and V-to-I
were re-centred this was far too early. A hand run of the bench's oscillator
deck at tt (band 5, vctrl 0.9 V, 25 ps step, ring enabled at 0.5 ns from the
operating point) gave a first cycle of 305 MHz. The frequency passed 800 MHz
at cycle 13, and its period held within 0.1 % over five cycles only from
cycle 25. It was still creeping by 0.01 % a cycle at 80 ns.

The rising enable turns on the rail switches, and the step on the header
sources couples into their shared gate. In the same run vbp rose from
0.840 V to 1.10 V at 2 ns and was back to 0.891 V at 16 ns and 0.844 V at
30 ns. Every run that started the ring afresh paid this wait.

Starting the ring enabled, with p0 and p4 set apart by .ic for the operating
point only, removes the rail kick. The start of oscillation still pulls vbp
25 mV low, so the first cycles ran 4.5 % fast (856 MHz against 819 MHz) and
the period held within 0.1 % over five cycles only from cycle 16.

The bench now starts the ring this way once, runs it for 40 ns, and fails
unless the last five periods agree within 0.2 %. Every later run starts from
the end state of a settled run: the moving nodes of the ring, buffers and
loads are set by .ic for the operating point, and the bias is left to it.
Each phase run is read over the first five periods that agree within 0.2 %
(failure note "Phase runs at the cold crossings settled too slowly for the
run length") and fails if it has none. In the ten-sample runs at tt, ss and
ff (`signoff sim signoff/pll.toml phases --corner CORNER`) every sample met
that rule by cycle 1 of its 12, and the nominal runs by cycle 5 of their 16.
A hand run of the nominal phase run at tt on the first re-centred ring, over
22 cycles, read a worst spacing error of 1.32 ps over cycles 1 to 6 and
1.21 ps over cycles 15 to 20.
