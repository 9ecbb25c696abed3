# Two-input phase buffer at its study sizes: oscillator gain over 400 MHz/V at tt

The two-input phase buffer went into the product at the sizes of its study
(nfet pair 6/0.15 um, pfet pair 2 and 8/0.15 um). `signoff sim
signoff/pll.toml ring_bands --corner tt` then missed the oscillator_gain row,
412 MHz/V against at most 400, and the model bench at tt read a jitter
estimate of 9.36 ps against 8.43 ps on the single-input buffer (2026-12-21,
hand runs outside CI).

## Cause

The receiver's source nodes follow its inputs, so each ring node sees less
of the pair's gate capacitance than it saw of the single-input buffer's first
inverter. The ring ran 3.3 % faster at the top of the window (band 7 at
1.35 V, 1229 against 1190 MHz), the 800 MHz lock point moved down band 5 from
0.938 to 0.907 V, and the band's slope is steeper there. The bank and the
V-to-I were centred for the single-input buffer's load.

## Runs

Each row is one ring_bands run at tt with the receiver's four input devices
scaled together.

| Input devices (nfets, pfet in, pfet inb, um) | Band 7 at 1.35 V (MHz) | Lock at N = 16 | Gain (MHz/V) |
|---|---|---|---|
| single-input buffer, CI run of commit ab0c1e3 | 1190 | band 5, 0.938 V | 393.4 |
| 6, 2, 8 (the study) | 1229 | band 5, 0.907 V | 412.0 |
| 7.5, 2.5, 10 | 1133 | band 6, 0.828 V | 437.3 |
| 9, 3, 12 | 1050 | band 6, 0.961 V | 403.1 |
| 6.6, 2.2, 8.8 | 1189 | band 5, 0.960 V | 399.2 |

## Fix

The input devices are 1.1 times the study's, which gives each ring node the
load that the single-input buffer gave: the top band reads 1189 MHz at tt and
950.6 MHz at ss, against 1190 and 951 MHz before. The gain at the lock point
is 399.2 MHz/V, inside the row by 0.8 MHz/V only, because 800 MHz falls
higher in band 5 (0.960 V). Larger inputs move the lock into band 6, where
the slope is steeper again. The gain row is judged at tt only.
