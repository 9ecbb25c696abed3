# Phase spacing over 6 ps in some mismatch samples

The phases bench misses the phase_spacing row at every corner. The next table
gives the worst adjacent spacing error of the eight buffer outputs over the
ten fixed-seed samples of `signoff sim signoff/pll.toml phases --corner
CORNER`, with the nominal error. The nominal run takes each sample's band
and is retuned to 800 MHz, so its range spans the two bands that the samples
pick at tt and ff.

| Corner | Samples over 6 ps | Worst sample (ps) | Range (ps) | Nominal (ps) |
|---|---|---|---|---|
| tt | 1 of 10 | 6.46 (seed 5, out5 to out6) | 2.19 to 6.46 | 1.68 to 1.96 |
| ss | 2 of 10 | 6.32 (seed 1, out0 to out1) | 2.30 to 6.32 | 1.84 to 1.85 |
| ff | 2 of 10 | 6.48 (seed 5, out5 to out6) | 2.60 to 6.48 | 0.98 to 1.14 |

The nominal error is largest on out3 to out4 and stays under 2 ps, so the
excess comes from mismatch. The same two seeds give the worst samples at
every corner, each on the same pair (seed 1 on out0 to out1 at 5.9 to 6.3 ps,
seed 5 on out5 to out6 at 6.1 to 6.5 ps). The bench does not separate the
devices that set these errors.

The ring and V-to-I were then re-centred, with the headers and footers
lengthened and matched, a wider buffer first stage and a dummy hold device
on every node. The bench was changed at the same time to read each run over
its first settled periods (failure note "Phase runs read before the ring had
settled"), and signoff now bins multi-finger devices by their finger width.
These changes were not run apart. The next table gives the ten-sample runs
with all of them, on the same seeds.

| Corner | Samples over 6 ps | Worst sample (ps) | Range (ps) | Nominal (ps) |
|---|---|---|---|---|
| tt | 0 of 10 | 4.40 (seed 8, out4 to out5) | 2.10 to 4.40 | 1.33 (out3 to out4) |
| ss | 0 of 10 | 4.85 (seed 8, out3 to out4) | 2.28 to 4.85 | 1.88 (out3 to out4) |
| ff | 0 of 10 | 4.03 (seed 7, out4 to out5) | 1.95 to 4.03 | 0.41 (out7 to out0) |

The row is met at the three corners of the limits file. At tt and ss the
worst sample is seed 8, in which out4 lags its place by about 4.5 ps, so the
two spacings on either side of it are its largest.

The row is missed again on the later ring and V-to-I, which hold the open
bank plates, drop the rail switches, degenerate the footers and self-bias
the fixed share, and then double every V-to-I branch. The next table gives
the ten-sample runs on those two versions with the same seeds.

| Version | Corner | Samples over 6 ps | Worst sample (ps) | Nominal (ps) |
|---|---|---|---|---|
| held plates, self-biased share | tt | 0 of 10 | 5.92 (seed 10) | 0.11 |
| held plates, self-biased share | ss | 1 of 10 | 7.48 (seed 10) | 0.10 |
| held plates, self-biased share | ff | 0 of 10 | 5.77 (seed 10) | 0.07 |
| V-to-I branches doubled | tt | 1 of 10 | 6.02 (seed 2) | 0.39 |
| V-to-I branches doubled | ss | 3 of 10 | 7.35 (seed 9) | 0.09 |
| V-to-I branches doubled | ff | 0 of 10 | 5.54 (seed 10) | 0.07 |

The nominal error fell, and the excess is an even-odd pattern. Each
sample's eight errors were split into a part that alternates in sign from
one pair to the next and the rest. Over the ten samples the alternating
part was 1.0 ps rms at every corner on the first re-centred ring and 1.9 to
2.9 ps on the two later versions, while the rest stayed at 1.3 to 1.6 ps
rms a spacing. In seed 10 at ss on the held-plate version the errors run
-3.60, +6.22, -6.67, +7.48 and -5.91 ps around the first five pairs. A part
that alternates is a difference between the rising and falling delays that
all stages share, which the header and footer currents set, so the balance
of vbp and vbn under mismatch is the first suspect. The bench does not
separate the devices, and no run has tested this.

This is not fixed on the current ring and V-to-I.
