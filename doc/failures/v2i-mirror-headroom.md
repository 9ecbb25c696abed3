# Tuning device in triode under a degenerated mirror

The first turnaround mirror of the redesigned V-to-I used 16/0.7 lvt pfets
with about 0.25 V of source degeneration. Operating points at tt with
vctrl at 1.35 V put the mirror's diode node at 0.79 V and the tuning
device's source at 0.68 V, so the tuning device ran in triode at the top of
the window and compressed it. The mirror devices are now 32/0.7 with
0.12 V of degeneration, which puts the diode node at 1.04 V at tt and 1.03 V
at ss, 0.3 V above the tuning source at 1.35 V.
