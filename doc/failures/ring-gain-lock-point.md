# Oscillator gain over 400 MHz/V at the lock point

The ring with degenerated footers, held bank plates and a self-biased fixed
share read an oscillator gain of 420.6 MHz/V at tt (band 5, 0.823 V), over
the 400 MHz/V of oscillator_gain. Band 5 read 831 MHz at the mid tap, so
800 MHz fell below the mid tap, where the band's slope is steepest. Headers
1.5 times as wide with a 13 % longer tuning resistor made it worse, at
431.6 MHz/V. Both figures are from ring_bands at tt, run through signoff
on the candidate netlists with wnflag=1.

Slowing the ring alone moves the lock point up the band, but the calibration
picks the band whose mid-tap count is nearer 800 MHz. With a 12 % lighter
bank and ring currents 10 % below the first figure, band 5 read 755.6 MHz
and band 6 844.3 MHz at the mid tap. The search then picked band 6 and the
gain at its lock point (0.800 V) was 443.3 MHz/V.

The ring currents were set 7 % below the first figure, with the lighter
bank and a 3 % longer tuning resistor. Band 5 then reads 782.8 MHz at the
mid tap and is picked with margin, and the gain is 392.6 MHz/V at 0.942 V.
The row is met at tt with about 2 % to spare. A change that raises band 5
at the mid tap toward 800 MHz will raise the gain again.
