# A settled ring carried into the next band settles no sooner

The jitter estimate runs in every band that locks at 800 MHz between the trim
taps, so the ring's settling runs were tried once from the settled state of
another band, in place of the enable. Hand runs of the settling deck at tt
(commit c72802d, 2026-12-22 02:19 to 02:23 UTC, 48 cycles at a hundredth of
the period, bands at their N = 16 lock vctrl) started bands 4 and 6 from the
end state of band 5. The band code, its inverters, the bank plates and vctrl
were left to the operating point, and every other node was set by .ic. The
next table gives the first cycle from which the ring's period stays within
200 ppm of its final value.

| Start | Band 4 | Band 6 |
|---|---|---|
| From its own enable | cycle 10 | cycle 5 |
| Band 5's state, other nodes held | cycle 22 | cycle 25 |
| Band 5's state, V-to-I and gate lines also left to the operating point | cycle 10 | cycle 13 |

With the other nodes held, the V-to-I starts at band 5's vctrl and slews to
the new one, so the early periods were up to 3.3 % (band 4) and 9.4 % (band
6) off. With the V-to-I solved afresh, its gate lines still relax with a
time constant of about 3.5 cycles under the running ring, as at the enable.
Each run took 19 to 26 CPU s whichever way it started. The first settling
run has a fixed length of 48 cycles, so only a start that settled well
before the enable's could have paid for a shorter one, and none did.

Not used. Each band settles from its own enable, and the first runs of every
band go in one deck.
