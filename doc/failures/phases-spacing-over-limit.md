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

This is not fixed. The row stays open until the bench passes on the ring,
V-to-I and buffers at every corner.
