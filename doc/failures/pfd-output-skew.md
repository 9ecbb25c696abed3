# pfd: complement outputs late

The complement outputs upb and dnb came out of the PFD 44 ps after up and dn on the rising edge and 29 ps after on the falling edge at tt (52 and 46 ps at ss, 41 and 19 ps at ff), in hand runs of the PFD into the pump and filter at vctrl = 0.9 V. The first inverter of the complement path (0.5 um nfet, 1 um pfet) drove a load four times its size, while the pass gate on the true path added almost no delay. The skew made the pump's up switches break before they made, which the note on the pump's net charge describes.

That inverter is now 1 um and 3 um. The hold node's pull-up was widened from 2 to 3 um because it drives the larger gate, and the reset gate's pull-up from 3 to 4 um to bring the reset pulse back. With the pump's local drivers as the load, the complement now lags the true output by -5 to +3 ps at tt, -13 to +6 ps at ss and -1 to +2 ps at ff, and by at most 4 ps at the slow and cold and the fast and hot crossings. reset_ps reads 210 ps at tt, 276 ps at ss and 162 ps at ff, which leaves 24 ps below the upper limit and 12 ps above the lower. At the crossings it reads 269 ps (ss, -40 C) and 210 ps (ff, 125 C, 1.71 V).
