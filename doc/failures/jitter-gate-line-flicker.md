# Jitter estimate far above the row: flicker on the ring's gate lines

The random-jitter estimate of the model bench at N = 16 (800 MHz) came out far
above the specification's 12 ps rms at every corner. The tt and ss figures are
from `signoff sim signoff/pll.toml model --corner tt` (and `--corner ss`), each
run with its own `--out` folder. The model bench stopped at ff on its filter
fit before it reached the jitter runs, so the ff figures come from the same
estimate run by hand through signoff at ff on the parameters in
model/params/ff.json. Every figure is a model estimate on the schematic, and
the next table gives each source's share.

| Source (ps rms) | tt | ss | ff |
|---|---|---|---|
| Ring devices | 5.8 | 4.7 | 5.9 |
| V-to-I and fixed share | 55.1 | 38.5 | 55.1 |
| Bias | 96.8 | 43.2 | 103 |
| Pump and replica amplifier | 1.3 | 1.4 | 1.1 |
| R1 | 3.2 | 2.4 | 3.4 |
| Reference floor | 0.19 | 0.19 | 0.21 |
| Total | 111.6 | 58.2 | 117 |

Flicker noise of the devices that set the ring's current dominates. The fixed
share in the V-to-I is a degenerated copy of ib_v2i, so the degeneration quiets
its own mirror but passes the bias core's noise (XMN1 and XMP1 of the bias) to
the ring unchanged in relative terms. The vbn and vbp diodes of the V-to-I
(XMDN and XMC, 4/0.3) carry the whole ring current at short length. At tt the
free-running oscillator reads -72 dBc/Hz at 1 MHz, and its flicker part
(falling 30 dB a decade) stays on top beyond 10 MHz. The gate-line weights
come from the ring's ISF, which gives an oscillator gain of 591 MHz/V against
564 MHz/V measured at the lock point, so the weights are not the cause.

Below 12 ps the free-running oscillator needed about -90 dBc/Hz at 1 MHz,
that is about 20 dB less noise on vbn and vbp.

The V-to-I was rebuilt in steps. A self-biased fixed share with its own
degenerated follower took the bias core out of the ring's current, the gate
diodes were made long and degenerated, and the ring's footers were
degenerated too. The estimate at tt then fell to 10.6 ps (hand run of the
model's jitter estimate through signoff, band 5 at 0.941 V), with the V-to-I
at 10.0 ps. Most of what was left is white noise: the vbn diode (3.3 ps
white, 3.8 ps flicker), the fixed share's diodes, and the degeneration
resistors of the fixed-share and tuning mirrors. A filter on the gate lines
cannot help, because its pole would have to lie near the 1.4 MHz loop
bandwidth.

Every branch of the V-to-I was then doubled in width, with each resistor
paralleled by a second one, so the node voltages and the ring's currents
stay as they were and the relative noise on the gate lines halves in power.
The V-to-I and ring together draw about 0.8 mW more at the lock point. The
model bench at tt (`signoff sim signoff/pll.toml model --corner tt`) now
estimates 8.42 ps, with 7.53 ps from the V-to-I, 2.56 ps from the ring and
1.58 ps from the bias.

Fixed. The same bench on the doubled V-to-I, run at each corner with its own
`--out` folder, gave the figures in the next table.

| Source (ps rms) | tt | ss | ff |
|---|---|---|---|
| Ring devices | 2.56 | 3.28 | 2.43 |
| V-to-I and fixed share | 7.53 | 9.46 | 7.11 |
| Bias | 1.58 | 2.26 | 1.13 |
| Pump and replica amplifier | 1.27 | 1.46 | 1.05 |
| R1 | 1.87 | 2.17 | 1.79 |
| Reference floor | 0.22 | 0.21 | 0.22 |
| Total | 8.42 | 10.59 | 7.88 |

The V-to-I still leads. Its largest devices are XMDN (3.8, 4.4 and 3.9 ps at
tt, ss and ff) and XMD1 (2.3, 3.1 and 2.1 ps). The total meets the stretch
goal of 9 ps at tt and ff and misses it at ss.

The fixed share's mirror gate was later filtered behind a start-up bypass
("alfa-lanes blocks and ports", section 3). The same bench, run at each
corner on that V-to-I on 2026-12-22 between 05:01 and 05:18 UTC, gave 7.68,
8.61 and 6.84 ps at tt, ss and ff, with 6.71, 7.46 and 6.01 ps from the
V-to-I, and XMDN still its largest device.
