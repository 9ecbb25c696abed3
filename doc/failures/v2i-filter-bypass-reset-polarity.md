# Filter bypass never closed in a start from rest

In one version the bypass timer's node was pulled to vdd while the V-to-I
was disabled and discharged by a copy of XMD1's current, the bypass closed
while the node was high. ring_start starts every node at 0 V with the
supplies up and raises the enable 2 ns later, so the node never rose and
the bypass never closed. The filter node stayed at vdd, XMFC carried no
current, and the ring ran at 90.8 MHz against the 459.4 MHz reference at
the end of the ring_start deck at ss_cold (from `signoff sim
benches/crossings.toml ring_start --corner ss_cold` on commit c72802d, rerun
by hand with the V-to-I replaced and the run lengthened to 0.6 us).

Fixed. The timer node rests low, so the bypass is closed from power-up, and
it is charged after the enable.
