# divider: ring top read before the ring had settled

After the ring was redesigned, the divider bench stopped at tt and ss with "ring: frequency still moving at the end of the run". Its ring run (band 7, vctrl = 1.35 V) lasted 16 ns from enable, and the period on buffer 0 was still falling by about 1.5 % a cycle at the end (2.32 ns at start, 0.87 ns at 16 ns at tt). A hand run of the ring with its eight loaded buffers to 72 ns showed the period within 1 % of its final value after about 22 ns at tt and within 0.5 % after about 40 ns at ss. The check did its job, since no frequency was reported from the unsettled run.

The ring run now lasts 72 ns, and the top is the mean over its last third, which must agree with the third before within 1 %. The bench then reads 1227 MHz at tt, 1016 MHz at ss and 1527 MHz at ff, and counts every N from 12 to 16 without a miscount at 1.1 times those.
