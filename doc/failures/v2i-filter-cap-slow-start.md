# Filter capacitor slows the fixed share's start

With 24 pF on XMFC's gate and an lvt transmission gate held closed for the
whole run, the fixed share settled with a time constant of about 53 ns at tt,
because the capacitor hung on fix, a node of about 2.2 kOhm. The ring_start
deck (from `signoff sim signoff/pll.toml ring_start --corner tt` and
`signoff sim benches/crossings.toml ring_start --corner ss_cold` on commit
c72802d, rerun by hand with the V-to-I replaced and the run lengthened to
0.6 us) read the ring 1.37 % slow at 0.3 us at tt and settled within 1 % only
at 0.31 us at tt and 0.28 us at ss_cold, against 0.088 and 0.121 us before.
At 0.3 us the bench ends and reads its final frequency.

Fixed. The filter capacitor is 5 pF, with a subthreshold pfet and nfet of
0.05 to 0.3 GOhm that keep the noise down. ring_start (`signoff sim
signoff/pll.toml ring_start` at tt, ss and ff, and `signoff sim
benches/crossings.toml ring_start` at ss_cold and ff_hot_low) now settles in
0.156, 0.219, 0.106, 0.236 and 0.146 us. The run goes to 0.6 us, so that it
covers the bypass's opening.
