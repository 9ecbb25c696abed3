# Loop bandwidth under 1 MHz after trim with the first ring

The model bench (`signoff sim signoff/pll.toml model --corner tt`, and the
same at ss and ff) trims every band that reaches each target from N = 12 to
16 and prints the sampled loop's bandwidth and phase margin there. On the
first ring and V-to-I, at tt the 34 bands and ratios gave 0.96 to 1.75 MHz,
three of them under the 1 MHz of the loop_bandwidth row. At ss the 19 gave
0.86 to 1.61 MHz, three under. At ff all 40 lay between 1.18 and 1.78 MHz.
The phase margin stayed between 59.9 and 62.7 degrees.

Every low value came from a band that locks above 1.29 V, near the top of the
tuning window, and none from a band that the calibration picks. Band 3 at
N = 16 at tt locked at 1.339 V, where the slope of its curve was 322 MHz/V,
while its count difference between the taps (0.61 and 1.18 V) reflected a
mean gain of 463 MHz/V. The trim reads that mean, so it chose a code for a
loop gain that the lock point did not have. The first ring's curves
flattened toward the top of the window, more so at ss.

Fixed by the redesigned ring and V-to-I, whose curves keep an even slope
across the window. The same bench on them gives 1.25 to 1.52 MHz at tt,
1.22 to 1.59 MHz at ss and 1.15 to 1.44 MHz at ff, with the phase margin
between 60.1 and 62.1 degrees. With the count difference one count either
side the bandwidth stays within 1.13 to 1.60 MHz. The trimmed loop sits near
1.4 MHz rather than the planned 1.7 MHz. Run through the model on the same
parameter tables, a TRIM_PRODUCT of 200 in place of 170 moves the spread to
1.27 to 1.93 MHz with the phase margin at least 58.4 degrees.
