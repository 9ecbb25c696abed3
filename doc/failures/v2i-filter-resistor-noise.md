# Fixed-share gate filter loud from its own resistor

The first filter on the gate of the fixed share's output mirror (XMFC) was a
0.65 MOhm res_high_po resistor (0.35 by 700 um) with a 10 pF lvt pfet gate
capacitor to vdd, a pole near 24 kHz. The gate-line noise run of the model
bench at tt (the jitter_gates deck of `signoff sim signoff/pll.toml model
--corner tt` on commit c72802d, rerun by hand with the V-to-I replaced) gave
7.08 ps for the V-to-I against 8.21 ps before. The bias's share through the
gate lines fell from 1.76 to 0.13 ps, but the filter resistor alone gave
2.23 ps.

Above its pole the filter passes the resistor's noise as 4kTR (fp/f)^2, that
is kT/(pi^2 R C^2 f^2), so the capacitor counts twice as much as the
resistance, and res_high_po at its narrowest takes about 1.1 mm a megohm. A
1.5 MOhm resistor with 24 pF brought the resistor's share to 0.65 ps, but
the capacitor then slowed the start-up (failure note "Filter capacitor slows
the fixed share's start").

Fixed. The resistor is a pfet and an nfet in parallel, each held just below
threshold by a replica, 0.05 to 0.3 GOhm in 14 um^2, with 5 pF of MIM. The
pair gives 0.24, 0.15 and 0.32 ps at tt, ss and ff.
