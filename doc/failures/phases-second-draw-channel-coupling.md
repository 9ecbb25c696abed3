# phases: a second draw of samples over 6 ps on the drawn ring's channel

The phases bench met the phase_spacing row with its one fixed draw of ten
samples on the extracted ring of commit 185bcc6 (worst 5.159 ps at tt and
5.638 ps at ss). The same bench on the second fixed draw (seeds 20001 to
20010, `signoff sim -j 6 signoff/pll.toml phases_second_draw --corner tt,ss`
on commit 56f9677, 2026-12-23) read 2.598 to 6.181 ps at tt and 3.082 to
7.237 ps at ss. Both misses are sample 20008 on out3 to out4:

| Corner | Band, vctrl, frequency | Errors out0-out1 to out7-out0 (ps) |
|---|---|---|
| tt | 5, 0.8759 V, 798.4 MHz | -1.12 +0.60 -2.47 +6.18 -5.32 +0.42 -0.74 +2.42 |
| ss | 7, 0.7591 V, 799.2 MHz | -1.44 +1.15 -3.30 +7.24 -6.30 +0.41 -0.97 +3.17 |

## Cause

Without mismatch the extracted ring alone read 2.688 ps at tt, on out3 to
out4, against 0.2 to 0.3 ps on its bare schematic, so the random share had
only about 3.3 ps. The node tracks ran through the channel in phase order,
each as long as the longest but starting where its first drop landed. The
inner neighbours overlapped by 31 to 66 um, so the couplings alternated
between 4.44 to 5.18 fF and 2.49 to 3.09 fF, the two edge tracks (p0 and
p7) had one node neighbour each and 0.15 fF between them, and they faced
the channel's ground edge instead, 4.7 fF more to vss than the others.

Copies of that extraction with single changes, run with ring_phases at tt
without mismatch (a configuration in build/ that pointed the ring at each
copy), separated the two parts:

| Copy | Nominal error (ps) |
|---|---|
| as extracted | 2.688 |
| node totals made equal with capacitors to vss | 2.067 |
| node-to-node couplings moved to vss | 0.793 |
| both | 0.231 |
| couplings replaced by their means for each phase distance | 3.022 |
| the same, with totals made equal | 0.226 |
| equal neighbour couplings, 7-0 left at 0.15 fF, totals equal | 2.222 |

A channel whose couplings depend only on the phase distance, with equal
node totals, gives the bare slices' error. Equal couplings in phase order
still leave the 7-0 pair open, and that alone gave 2.2 ps.

## Fix

The channel is transposed. At seven crossovers, one every half column
between the slices' drops, every metal 4 track steps down a slot and the
bottom track jumps to the top on metal 3. Each node then runs the same
length beside both 45-degree neighbours and at each edge. Node 7, which
would jump beyond the far end, has its jump drawn there; without it p7
carried 1.6 fF less than the others and the nominal error at tt was
0.98 ps.

The tracks now run the whole channel, so each node carries 59.9 to 60.8 fF
of wiring instead of 49.1 to 51.5 fF, and the highest band at the high tap
at ss and -40 C fell from 823.4 to 785.5 MHz against 816 MHz. A 1.5 um
pitch cut the neighbour coupling only from 7.2 to 5.4 fF and added 0.9 fF
to vss, so the pitch stays 1 um. The stage and latch headers and footers
are 1.06 times wider instead, with the footer resistors 1.06 times
shorter, and the band reads 823.6 MHz.

On commit 1111894 (2026-12-23): ring_phases without mismatch read 0.511,
0.495 and 0.402 ps at tt, ss and ff; the phases bench read 2.092 to
3.406 ps (tt) and 2.525 to 4.078 ps (ss) in the first draw and 1.554 to
4.144 ps (tt) and 1.712 to 4.735 ps (ss) in the second, with 0.428 and
0.454 ps without mismatch; sample 20008 read 2.608 ps at tt and 2.961 ps
at ss. ring_bands
read a gain of 390.6 MHz/V at tt and the lowest band at the low tap
578.1 MHz at ff, both within their rows.
