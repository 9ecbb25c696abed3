# model: band run stopped on a time step too small at ff

On the ring with the all-MIM bank, the model bench at ff stopped in its
first band run (vctrl 0.45 V): ngspice's trap integration gave "timestep
too small" at 71.05 ns, the instant at which the band code went from 5 to
4 with 100 ps ramps on the code sources, and the bench exited 1, so no
model row was measured at ff (CI run of commit 4e35b9c). The same deck
ran through with gear integration, and with trap and 1 ns ramps on the
code sources; the bands read before the stop agree within 0.02 % in all
three. The code sources of every band sweep now ramp over 1 ns, which lies
inside the settling part of each dwell (4.2 periods in the model, 5.2 in
ring_bands, of which the last 2 are read), and trap integration stays.
