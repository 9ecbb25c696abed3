# Ring runs faster once the pump runs, so the ss transistor cycles start out of lock

The loop bench at ss (band 7, pump code 3, N = 16, ring with held bank
plates, signoff sim loop --corner ss, 2026-12-21) settled in its settling run (vctrl
0.8903 V, offset +0.5 ps) and started its transistor run from that state.
Over the fdiv period before the pump was enabled, the free ring ran 43 ppm
fast (fdiv period 19999.1 ps). From reference edge 0 on, with the pump
running, the fdiv period dropped to 19996.2 ps, 187 ppm fast, while vctrl
one nanosecond before each edge moved by less than 0.06 mV (0.06 mV is
about 28 ppm at 369 MHz/V). The phase error ran away by 3.8 ps a cycle
(0.0, -3.5, -7.3, -11.1, -14.9 ps), so the lock test over edges 0 to 4
failed on a drift of 7.6 ps and a frequency error of 187 ppm. The 50 ps
step was still corrected the right way (from -61.0 to -54.6 ps, vctrl down
0.73 mV). At tt and ff the same shift was smaller: the free ring read
-31 and +14 ppm and the running loop +7 and +24 ppm, and both runs locked.

The settling run's oscillator follows vctrl alone, so an effect of the
running pump on the ring's frequency at a fixed vctrl is not in it, and the
transistor run starts that far from lock. The path has not been found. The
core's supplies are ideal sources, which leaves vctrl's ripple through the
V-to-I and the bias block's shared gate line (the pump's unit sink and the
V-to-I's current come from the same mirror) as the likely couplings. A hand
run of the core at ss with vctrl held and the PFD driven at 50 MHz, against
the same run with the pump disabled, would show which.

Not fixed.

In the CI run of commit 7510f53 (V-to-I with doubled branches) the loop
bench's transistor cycles at ss read 7 ppm over edges 0 to 4 and passed the
lock test, so the shift is smaller there or gone. Its cause is still not
known.
