# Pump pulse run: pending fdiv edges and the pump's output capacitance

The pump pulse run of the model bench sweeps the reference across the
divider's fdiv edge, 0.25 or 0.3 ns a cycle, and reads the pump's charge in
each cycle. Its first versions were run by hand at tt at code 3 and vctrl
0.898 V, the pump driving the loop filter through a 0 V sense source.

With the PFD enabled from the start, every fdiv edge before the first
reference edge set dn, and nothing reset it. The PFD then paired each
reference edge with the fdiv edge before it, and the first four cycles read
-229, -212, -111 and -0.2 fC at errors of +896 to +146 ps, where +8.7 to
+1.4 fC were due. The PFD is now enabled half a period before the first
reference edge, as in the transistor loop.

With that fixed, the charge a cycle over the DC current (9.77 uA) still put
the up pulse -1 to 21 ps beyond the error from one cycle to the next. Each
pulse lifts vctrl by about 2 mV, which relaxes through R1 over 56 ns, so the
pump's own output capacitance takes part of one cycle's charge and returns
it in the next. The pump now drives a held vctrl, as in the pump run, and
the same sweep reads 16.5, 23.7 and 18.1 ps with fdiv late and 2.6, 0.9 and
2.2 ps with it early (10 ps step).

Taken side by side into the plant, 21.2 ps late and 2.4 ps early placed the
first peak of the tt agreement sequence at 21.9 periods against the
transistors' 22.7 (3.5 % peak time, 4.9 % peak height). The up and dn pulses
of the transistor loop differ by 12.2 and 8.2 ps on the two sides, which
does not bear out so wide a split, so the plant takes the mean of the two
sides (11.7 ps), which reads 2.3 and 2.2 %.
