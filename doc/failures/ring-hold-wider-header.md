# Pair hold lost against a wider header

With the stage header and footer 1.3 times wider (lvt switches 28/16 um)
and the 3 um hold devices of p0 and p7 unchanged, the ring_bands top run
at ss (band 7, 1.35 V, ring disabled at time zero) found no operating
point: gmin and source stepping failed and ngspice's transient operating
point had not ended after 14 minutes, when the run was stopped. With the
header 1.4 times wider and 36/20 um switches the top run at tt started
from p0 at 0.535 V and settled at 46 mV with no edge in 34 ns. Both were
hand runs of the bench's decks outside signoff (2026-12-22).

## Cause

The hold nfets pull p0 and p7 down against a header that drives the last
stage's pfet. A wider header at a high tuning voltage nearly matches the
3 um hold, so the held nodes sit far from ground, the solver meets two
close states, and on release the ring can latch in its even state, as in
the note "Pair hold lost against a running V-to-I".

## Fix

With 4 um holds the same top run at ss found its operating point and read
1043 MHz in 0.4 CPU minutes. The final ring, with a header 1.63 times the
old width and 24 um pfet switches, has 6.5 um holds and dummy holds, drawn
as two fingers sharing the drain so that each node's junction grows by
about half.

With every bank capacitor MIM again the header grew to 2.66 times the old
width, and the 6.5 um holds left p0 at 0.34 V in the ring_bands run at ss
and 1.35 V before the ring was enabled, against 0.2 V with the 1.63 times
header (hand runs of the bench's band sweep, 2026-12-22). The holds and
dummy holds are now 10 um, which put p0 at 0.19 V there.
