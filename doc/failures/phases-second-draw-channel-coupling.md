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

## Attempt 1: a transposed channel (commits 1111894 and b71c2d8, reverted)

The channel was transposed. At seven crossovers, one every half column
between the slices' drops, every metal 4 track stepped down a slot and the
bottom track jumped to the top on metal 3, so each node ran the same length
beside both 45-degree neighbours and at each edge. Node 7, which would jump
beyond the far end, had its jump drawn there; without it p7 carried 1.6 fF
less and the nominal error at tt was 0.98 ps.

The tracks then ran the whole channel, so each node carried 59.9 to 60.8 fF
of wiring instead of 49.1 to 51.5 fF, and the highest band at the high tap
at ss and -40 C fell from 823.4 to 785.5 MHz against 816 MHz. A 1.5 um
pitch cut the neighbour coupling only from 7.2 to 5.4 fF and added 0.9 fF
to vss, so the pitch stayed 1 um, and the stage and latch headers and
footers were made 1.06 times wider, with the footer resistors 1.06 times
shorter (823.6 MHz).

The clean-clone CI run of commit b71c2d8 (2026-12-24, from 00:03 UTC)
confirmed the phase rows: ring_phases read 0.511, 0.495 and 0.402 ps
without mismatch at tt, ss and ff, the phases bench at most 3.406, 4.078
and 3.152 ps in the first draw and 4.144 and 4.735 ps at tt and ss in the
second (sample 20008: 2.608 and 2.961 ps). It missed band_span at ss:
band 7 spanned 1.442 across the 0.45 to 1.35 V window against 1.45 (1.461
before; the other ss bands 1.451 to 1.461). The cause was not run apart;
band 7 carries the least bank capacitance, so the added wiring weighs most
there. The same run's gain at tt was 390.6 MHz/V against at most 400, so
a wider tuning share has little room. The run also timed out in the model
bench at tt after 60 minutes. Its benches cost about twice their CPU
minutes in the run of commit 185bcc6 (ring_bands 59.6 against 24.9), while
ring_bands on the same ring an hour earlier had cost 8.2 CPU minutes at tt,
as before, and the project's tests took 14.8 s against 10.1 s earlier that
evening, so the machine itself had slowed.

The ring went back to the channel in phase order.

## Attempt 2: a shielded channel (fix)

Each track now runs between two ground shields on metal 4, so no node
track faces another and the edge tracks see what the inner ones see. All
figures below are `signoff sim` runs of 2026-12-24 on extractions of work
copies, without mismatch unless said.

| Channel | Node wiring (fF) | ring_phases at tt (ps) | Top band at the high tap, ss, -40 C (MHz) | Band 7 span at ss |
|---|---|---|---|---|
| phase order, 1 um pitch (before) | 49.1 to 51.5 | 2.688 | 823.4 | 1.461 |
| shields, 2.5 um pitch, tracks in phase order | 50.9 to 53.1 | 1.007 | 790.6 | 1.465 |
| the same, tracks placed and cut to equal totals | 50.6 to 50.9 | - | - | - |
| with headers, footers and footer resistors scaled 1.05 | 50.6 to 50.9 | 0.384 | 831.6 | 1.445 |
| with the stage footer resistor at 1.40 um instead | 50.6 to 50.9 | - | 809.1 | 1.457 |
| with the stage footer resistor at 1.30 um instead | 50.6 to 50.9 | - | 817.3 | 1.452 |
| shields at 3 um pitch, footer resistor 1.35 um | 50.0 to 50.4 | 0.384 | 816.0 | 1.455 |

In phase order the tracks' drops made the difference: a node with two
drops from the upper row and its track near the bottom carried 0.13 fF
more for each um of drop, so nodes 0, 2, 5 and 7 now sit in the upper half,
the others in the lower, and each track is shortened by what its drops
carry over the shortest. The shields slowed the ring by 4 % although each
node carried only 1.8 fF more: a node 45 degrees behind moves with its
neighbour, so the coupling to it weighed about 0.3 of the same capacitance
to ground, and the 7 to 9 fF of such coupling on each node became
capacitance to ground.

The speed had to come back without narrowing the top band's span at ss.
Runs of ring_bands at ss on the schematic ring separated the devices:
stage headers 1.05 times wider moved neither the top band nor its span
(the footer sets the current at ss), latch devices the same, while the
stage footers and their resistors raised the top band 3.5 % and narrowed
band 7's span from 1.383 to 1.343. On the extraction, wider footers and
shorter footer resistors trade the same way, about 0.005 of band 7's span
at ss for each 10 MHz at the high tap, cold; the added capacitance of the
shields had cost only 0.004 of span for 33 MHz. The drawn ring takes the
3 um pitch and the stage footer resistor at 1.32 um (footer and headers at
their former widths): ring_top at ss, -40 C read 818.4 MHz against 816.
The two rows band_high_at_tap_cold and band_span now leave little room
between them: ring_bands at ss read band 7's span at 1.453 against 1.45.

The phases bench on the second draw
(`signoff sim -j 5 signoff/pll.toml phases_second_draw --corner tt,ss`)
then read 1.431 to 5.044 ps at tt and 1.933 to 5.159 ps at ss; sample 20008
read 5.044 and 4.693 ps. The ring alone read 0.384, 0.599 and 0.458 ps
without mismatch at tt, ss and ff (ring_phases on the 3 um pitch with the
1.35 um resistor).
