# Filter bypass too weak, and opened before the fixed share settled

The filter of 1.5 MOhm and 24 pF on XMFC's gate was bypassed during start-up
by a transmission gate of standard-Vt devices (4/0.15 um each), closed until
a timer started by the fixed share's kick had charged 0.2 pF. The
ring_start deck at tt (from `signoff sim signoff/pll.toml ring_start --corner
tt` on commit c72802d, rerun by hand with the V-to-I replaced and the run
lengthened to 1 us) ran the ring at 442 MHz from 0.2 us to the end, 30 %
below the 632.2 MHz reference.

The gate's devices both sit near threshold with fix at 0.94 V, so the
filter node (fixf) lagged fix by 100 to 150 mV while the bypass was closed.
The timer opened it at 150 ns, and fixf was held 147 mV above fix with a
time constant of 36 us.

Fixed. The bypass is an lvt pfet whose well is tied to fix, and the filter
capacitor is 5 pF. The timer is charged by a copy of XMD1's current and
opens the bypass 0.2 to 0.4 us after the enable.
