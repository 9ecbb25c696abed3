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

Not fixed. Below 12 ps the free-running oscillator needs about -90 dBc/Hz at
1 MHz, that is about 20 dB less noise on vbn and vbp. The likely steps are a
fixed-share mirror whose gate is filtered below 10 kHz, the alternative that
DR4 of the design review already names, and degenerated, longer V-to-I diodes
with the ring's headers and footers scaled to them, as DR24 asks.
