# Larger gate diodes move vbn and vbp across corners

To cut the flicker of the gate-line diodes, XMDN and its copy XMC were drawn
at twice the width and twice the length (128/4.8 um, then trimmed to
120.8/4.8 um), and in another version as two 128/2.4 um devices in series.
XMDP was drawn at 48/1.4 um. The gate-line noise runs gave 6.06, 7.03 and
5.27 ps for the V-to-I at tt, ss and ff with the longer XMDN and XMC, against
6.71, 7.46 and 6.01 ps with the filter alone. The figures are from the
jitter_gates deck of `signoff sim signoff/pll.toml model` at each corner on
commit c72802d, rerun by hand with the V-to-I replaced and a DC sweep of
vctrl from 0.45 to 1.35 V added. The same decks were rerun with the
ss_cold and ff_hot_low models.

The next table gives the shift of the gate lines against the present V-to-I
over the tuning window.

| Version | vbn at tt | vbn, other corners | vbp |
|---|---|---|---|
| XMDN, XMC 120.8/4.8 um | -1.0 to +2.0 mV | -5.4 mV (ss_cold) to +7.8 mV (ff_hot_low) | under 0.9 mV |
| XMDN, XMC two 128/2.4 um in series | +11.6 to +11.8 mV | +8.2 (ff) to +17.6 mV (ss), the crossings not run | under 0.5 mV |
| XMDP 48/1.4 um (with the longer XMDN, XMC) | | | -28 to -36 mV at tt, ss and ff |

The ring's footers are 0.6 um long and its headers 0.7 um, and the
threshold of a longer device, or of the upper device of a stack, moves
differently with process and temperature. vctrl moves vbn by 0.16 V a volt
and the ring by about 400 MHz/V near 800 MHz, so shifts of several
millivolts are of the order of the 1 % that the ring and loop were sized on.

Not fixed. The gate diodes keep their sizes, and XMDN remains the largest
device of the V-to-I (4.2 ps at tt).
