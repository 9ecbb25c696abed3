# Model against transistors: 28 % on the phase step at tt

The agreement bench (`signoff sim signoff/pll.toml agreement --corner tt`)
started the whole core on transistors in lock at N = 15 (band 4, pump code 3,
vctrl 0.899 V, the ring free-running at 750.10 MHz) with fdiv 501 ps late and
ran 35 reference cycles. The model, the plant started from the same state
and ring frequency, gave model_error_pct = 27.8 against the 20 % of the
model_agreement row. The two responses agree for the first three cycles
(within 4 ps), then the transistor loop falls steadily behind and reaches its
first peak at -238 ps against the model's -99 ps. The gap grows for about 24
cycles to -140 ps and then stays there. The first ring and V-to-I gave the
same picture (29.0 %, first peaks at -220 and -73 ps).

The PFD and pump are not the cause. The up pulse minus the down pulse exceeds
the measured phase error by 8 to 12 ps in every cycle, and the pump's net
charge in a cycle of equal phase, measured in the model bench, is below
0.01 fC (about 1 ps of offset). vctrl ends the run 2.9 mV below its start, so
the ring runs about 0.14 % faster at the end than at the same vctrl at the
start. That is the creep of the ring's bank plates after release, recorded in
the failure note "Ring frequency creeps after release, so the transistor
cycles start out of lock". The ring is released about 80 ns before the step,
and the creep acts on the loop as a slow frequency step. The model's shape
fits the transistor response within 23 ps once a constant offset of -112 ps
is allowed, which the model has no cause for.

Fixed by the ring with held bank plates, in which a weak pfet ties each open
plate to its node. On that ring and its self-biased V-to-I, the same bench
at tt (band 5, pump code 3, vctrl 0.809 V) read model_error_pct = 7.04. The
ring ran 12 ppm off 750 MHz before the step, against 157 ppm on the old ring
in the same bench, and the first peaks fell at edges 23 (transistors,
-117.7 ps) and 24 (model, -87.5 ps). That run used the V-to-I before its
branches were doubled to two units, which raises the fitted C2 (the V-to-I's
load on vctrl included) from 2.01 to 2.29 pF. The ss and ff corners were not
run on the held plates. Before them, with the creep still present, ff read 9.99 % (ring
83 ppm off) and tt 24.4 % (ring 157 ppm off).
