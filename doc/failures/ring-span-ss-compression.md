# Band span at ss short of the typical span

At equal tuning current ratios the ring's span at ss falls short of its
span at tt, most of all in the fastest bands, where the ss ring runs near
1 GHz. In hand runs of band 7 (0.45 and 1.35 V) the ratio of (span - 1) at
ss to (span - 1) at tt stayed between 0.88 and 0.90 for every variant tried:
pfet switches of 16, 20 and 24 um, lvt nfet switches of 12 and 16 um, and
latches of half and twice the current. Wider switches raise both spans
together (band 7 at ss 1.423, 1.455, 1.478 for 16, 20 and 24 um pfets) and
cost frequency and power.

The span at tt is held down by the oscillator gain, which must stay at or
below 400 MHz/V at the lock point, so the two limits leave little room. The
20 um pfet and 12 um lvt nfet switches with the current tuning ratio give
1.469 at ss (band 7) against 1.530 at tt, and 395.7 MHz/V at tt
(`signoff sim signoff/pll.toml ring_bands` at each corner). The gain at tt
depends on where 800 MHz falls in the lock band: below the mid tap the
local slope is about 420 MHz/V, above it about 360 MHz/V. This is met but
not fixed, and a change that moves the lock point below the mid tap at tt
will miss the gain row.
