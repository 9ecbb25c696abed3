# ring_bands stopped at ss on its first sweep

After the bank was made lighter, ring_bands at ss stopped with "band 0 at
1.350 V: 1 settled periods between 1.117e-07 s and 1.211e-07 s, 2 needed".
The first sweep, at 1.35 V, sized every band's dwell from a fixed floor of
450 MHz rising 6 % a band, and band 0 ran at about 410 MHz at ss, so its
window held too few periods. The same floors made the first sweep at tt
about three times as long as needed.

The bench now runs band 7 alone at 1.35 V first, for 24 periods of a
600 MHz lower bound, and sizes the first sweep from that frequency with
every lower band taken 1.2 times slower than the next. Since 1.2 is above
the 1.15 limit of band_step, those floors stay below every band of a ring
that meets that row.

With the tighter floors the first sweep then stopped at ff with "band 3 at
1.350 V: the periods between 2.832e-08 s and 3.402e-08 s still move by
0.83 %". After each band change the first period that the window kept
(970.6 ps) was still part of the change, and the next ones read 978.6 to
977.2 ps. Each window now drops two periods instead of one and dwells 5.2
periods instead of 4.2.
