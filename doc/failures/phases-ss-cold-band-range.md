# No band reaches 800 MHz at the high tap at ss_cold

The phases bench was run at the crossings with three samples each, on the
ring with held bank plates and the V-to-I with doubled branches. At ss_cold
(ss, 1.71 V, -40 C, high resistors and capacitors) all three samples stopped
in the nominal search with "target not between the trim counts of band 7,
and no band lies beyond it", so the crossing gave no spacing figure.

The nominal runs read band 4 at 510.4 MHz, band 6 at 629.3 MHz and band 7
at 706.2 MHz at the mid tap (0.855 V). Band 7 reached 626.1 MHz at the low
tap (0.626 V) and 787.4 MHz at the high tap (1.083 V), so the 128-cycle trim
count at the high tap stays below the target and the calibration rules have
no band to move to. The ring's range at this crossing is short, not the
bench.

This is not fixed. At the other three crossings the same run gave figures,
with worst samples of 6.86 ps at ff_hot_low and 7.61 ps at ss_passive_fast,
both over the 6 ps row, and 5.33 ps at ff_passive_slow. On the two-input
phase buffers the same three crossings read at most 3.59, 4.11 and 3.69 ps
("alfa-lanes design review", section 4.1).

Fixed by the flat unit current and the all-MIM ring (design review DR28):
on commit 29b7e0a band 7 reaches 828.6 MHz at the high tap (1.201 V) at
ss_cold, and the phases bench there gives a figure in every sample, 3.85,
4.12 and 7.11 ps, the last over the 6 ps row ("alfa-lanes design review",
section 4.1).
