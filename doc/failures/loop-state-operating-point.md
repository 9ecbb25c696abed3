# Saved-state operating point took a CPU minute

A transistor run started from a saved state holds 354 ring, buffer,
sampler-load and divider nodes by .ic. Its operating point took about a CPU
minute, as much as 30 ns of the run. A 10 ps transient of the loop bench's
transistor deck at tt (run by hand, 2026-12-22) took 61 CPU s for 1045
iterations, after dynamic gmin stepping. The same deck with none of those
nodes held took 2.5 s and with 100 of them 21 s, so each node held by .ic
costs about 0.17 CPU s over the thousand iterations. ngspice needs gmin
stepping for this core in every run, the runs that release the ring
included, where it costs only 2 s because they hold three nodes.

The transistor run now also gives every other node of the saved state
(bias, V-to-I, pump, filter, drivers, 310 nodes) as its .nodeset. The
operating point then converged in 56 iterations and 1.5 CPU s, without gmin
stepping. It matched the one found by gmin stepping within 3 uV at every
node but a floating node inside the PFD's stack (0.23 mV). A .nodeset only
starts the iteration, so the bias, V-to-I, pump and filter still take their
operating point at the run's own vctrl.
