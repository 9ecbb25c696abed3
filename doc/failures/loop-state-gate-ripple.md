# Transistor run from a saved state ran fast for its first 12 ns

The loop bench's transistor run starts from the state that the fit run held
15 ns before one of its fdiv edges, with the ring, buffer, sampler-load and
divider nodes set by .ic and the bias and V-to-I left to the operating
point. The first version took the state at a fixed instant. The loop bench
at tt on that version (`signoff sim signoff/pll.toml loop --corner tt`,
2026-12-22 02:21) read the free ring at +6.1 ppm against -10.4 ppm in the
run that released the ring, with every phase error within 0.5 ps of it. Its
first out0 periods ran 2.19 ps short of the steady period, falling to
0.08 ps by the eleventh, 8.2 ps in all before the first fdiv edge.

The operating point gives vbn and vbp their DC values, 1.021374 V and
0.839017 V at that vctrl. Under the running ring they ripple by about
1.5 mV (vbn) and 0.8 mV (vbp) at four times the ring's frequency, and at the
instant of that state they stood at 1.020631 V and 0.839739 V. The ring
therefore started with its gate lines 0.74 and 0.72 mV off their running
values, which relaxed through the V-to-I over about 5 ns. A hand run of
the same deck with vbn and vbp also held at the state's values started
within 0.15 ps a period. Holding them is no fix, because a transistor run's
vctrl differs from the fit run's (by 1.2 mV in the loop bench and 4.3 mV in
the agreement bench at tt). A hand run with vctrl 4.3 mV off and vbn and
vbp held ran 2.1 ps a period short at first, 8.9 ps in all.

The state is now taken, within the nanosecond that ends 15 ns before the
fdiv edge, at the instant where vbn and vbp lie nearest their DC values,
read at the start of the fit run with the ring not yet released. The same
bench run again (2026-12-22 02:55) started 1.6 ps short in all, with the
first period 0.3 ps short. It read the free ring at -1.5 ppm, and its
phase errors at reference edges 0 to 10 lay within 0.2 ps of the run that
released the ring.
