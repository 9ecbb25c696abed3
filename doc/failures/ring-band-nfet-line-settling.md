# Slow band change with gate-switched band capacitors

The first ring with the upper band pair as gate-switched nfets (1.97 and
4.3 um by 1 um, gates on hi0 and hi1) kept the old bank decoder, whose NOR
gates have 0.5 um nfets and two 2 um pfets in series. ring_bands' sweep
then failed at tt and at ss: "band 5 at 1.182 V: the periods between
56.9 and 70.3 ns still move by 0.56 %" (hand runs of the bench's sweep
outside signoff, 2026-12-22). Band 5 read 810 MHz in the first period
after the change from band 6 and about 780 MHz two periods later.

## Cause

The hi lines are now the capacitors' plates. Each line carries eight
nfet gates of up to 36 fF and the nodes' charge, and the old decoder took
a few ring periods to swing them, while the bench reads each band two
periods after its change.

## Fix

The hi0 and hi1 gates and the s2 inverter are four times wider (2 um nfets,
8 um pfets in the NOR gates, 2/4 um for s2). The same sweep then settled
and every band was read.

The band nfets were later replaced by MIM capacitors again, because the
oscillator's bank must be MIM in every unit. The hi lines then drive the
switch gates of CH0 and CH1 alone, and their NOR gates are back to the lo
gates' 0.5 um nfets and 2 um pfets. The s2 inverter keeps 2/4 um, since it
drives the C2 switches of all eight nodes.
