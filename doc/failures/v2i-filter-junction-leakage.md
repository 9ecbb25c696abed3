# Filter node pulled down by junction leakage at 125 C

With the pfet filter resistor at a few hundred megohms and a bypass switch
that had an nfet (or an nfet and a pfet with its well at vdd) on the filter
node, the operating point at ss (125 C) put the filter node 21 to 27 mV
below fix. vbn rose by 19.5 mV over the whole tuning window against the
V-to-I without the filter, while tt and ff moved by 0.1 mV. The figures are
from the jitter_gates deck of `signoff sim signoff/pll.toml model --corner
ss` on commit c72802d, rerun by hand with the V-to-I replaced and a DC sweep
of vctrl from 0.45 to 1.35 V added.

The nfet's drain junction to the substrate leaks about 30 pA at 125 C, which
the filter resistance of about 0.8 GOhm turns into the offset.

Fixed. Every device on the filter node is an lvt device in a well tied to
fix (the nfet in a p-well over deep n-well), so its junction on the filter
node has no bias. vbn then moves by at most 0.04 mV at tt, ss, ff, ss_cold
and ff_hot_low.
