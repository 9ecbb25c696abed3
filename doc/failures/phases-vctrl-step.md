# Tap frequencies read while the V-to-I was still settling

The first phases bench measured a band at the low, mid and high taps in one
transient, with vctrl stepped from 0.614 V to 0.898 V at 7 ns and to 1.182 V at
11.5 ns (band 6, tt, mismatch off, a hand run of scripts/phases.py). After the
step to the mid tap the ring read 684, 760 and 780 MHz on the next three
cycles, against 790 MHz at the same tap in the band sweep. The quadratic
through the three windows put 800 MHz at 0.957 V, where the phase run found
the ring at 823.6 MHz, 3.0 % high, and the bench's one correction step was
needed to reach 801.0 MHz at 0.917 V.

The ring follows a step on vctrl over several nanoseconds, because the V-to-I
outputs vbp and vbn must settle first, so each window read a frequency still
on its way. A step of the band code, which leaves the V-to-I alone, settles
within one cycle.

Each tap now has its own transient, started from the operating point at that
tap, and is read from 6 to 10 ns. The band sweep keeps one transient with the
band code stepped. In the ten-sample runs at tt, ss and ff every phase run
then landed between 799.9 and 805.1 MHz without a correction.

Each tap run now also starts from a settled run's end state, with the bias
and V-to-I taken from the operating point at that tap, and is read over its
first settled periods rather than a fixed window.
