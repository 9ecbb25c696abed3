# Node edges read at a mid-swing that held the start

Beside its figure, the ring_phases bench reads the single-ended rising edges
of the eight nodes, each at the middle of its swing, to show the slip that
the crossings cancel. In the nominal circuit at ss (`signoff sim
benches/ring_schematic.toml ring_phases --corner ss --samples 2`) those edges
read errors from -1.17 to +2.01 ps, where the circuit without mismatch
should read almost none. The crossings read 0.07 ps worst in the same run.

Each node's mid-swing was taken over the whole phase run, and the run starts
from a saved state with a band and a current other than its own. The first
cycle lifted p6 to 1.699 V and p7 to 1.697 V against 1.680 V on p2 to p5, so
their levels sat about 10 mV high and their edges read late. The crossings
are not affected, because they compare two nodes and use no level.

The level is now taken over the read window only. The same waveforms then
read -0.06 to +0.06 ps for the nominal circuit. Sample 1 read +5.84, -3.13,
+3.13, -4.48, +3.82, -5.99, +5.63 and -4.81 ps, against +5.73, -5.61, +3.72,
-3.70, +4.55, -3.85, +4.95 and -5.79 ps at the old levels.
