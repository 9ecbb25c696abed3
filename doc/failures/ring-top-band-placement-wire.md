# Top band short of 1000 MHz at ss with the placement's wire loads

The first placement of the ring puts about 14.5 fF of wire on every ring
node, against the 5 fF estimate, and about 1 to 1.6 fF on each MIM bottom
plate. With those loads the ring of commit c72802d could not reach
1000 MHz at ss in band 7 at 1.35 V while keeping the oscillator gain at tt
at or below 400 MHz/V. "Band 5 at tt" below is band 5 at the mid tap, "top
at ss" band 7 at 1.35 V, "cold" band 7 at the high tap at ss, -40 C and
1.71 V. Header and footer widths are given as multiples of their widths in
commit c72802d (67 and 44.6 um).

## Runs on the first bias

The next table gives the sizings that missed in hand runs of the ring_bands
script's band sweeps on ring variants, outside signoff, with the CI
corners' headers (2026-12-22, 02:10 to 04:50).

| Sizing | Band 5 at tt (MHz) | Top at ss (MHz) | Missed |
|---|---|---|---|
| Switches drawn as two fingers sharing the drain, 5 fF | 820.1 | 1034.7 | band steps at ss 1.143 and 1.147 with only 5 fF of wire |
| The same, 14 fF a node and plate estimates | 714.1 | 861.1 | top 929 MHz when band 5 is scaled to 770 MHz |
| lvt nfet switches 28/16 um, same currents | 624.1 | 759.6 | top 937 MHz scaled to 770 MHz |
| The same with header and footer 1.3 times wider | no figure | no figure | no operating point in the top run at ss (note "Pair hold lost against a wider header") |
| Switches 28/12 and 20/16 um, lvt | 663.0, 668.1 | 801.7, 812.0 | gain 409 and 406 MHz/V at 770 MHz, so band 5 must sit near 750 MHz and the top reaches about 975 |
| Upper pair as gate-switched nfets, the old decoder | no figure | no figure | band 5 at 1.182 V still moving by 0.56 % after the band change (bench error) |
| Stronger decoder, standard-Vt nfet switch 16 um, header and footer 1.25 times | 697.4 | 866.1 | top 981 MHz scaled to 790 MHz before the loss that the extra current brings; the standard switch compresses the top at ss |
| lvt switch, 24 um pfet, header 1.68 and footer 1.33 times | 817.5 | 1064.2 | band 5 above 800 MHz at tt, band steps at ff 1.150 and 1.157, top at ff 1691 MHz over the model's 1.6 GHz bound |
| Header 1.66, footer 1.27 times, upper steps 1.135 | 815.9 | 1049.9 | gain 403.9 MHz/V at 0.859 V, band 0 at ff at the low tap 588.3 MHz, top at ff 1639.6 MHz |
| Header 1.60, footer 1.22 times, C2 4.98 um | 780.7 | 1007.8 | met in the hand runs, but band 7 at 1.19 V at ss, -40 C only 822.3 MHz |

The ring of commit 05b8ed4 then met every row with the two light capacitors
of the upper set (CH0, CH1) as gate-switched nfets, 1009 MHz at the top at
ss and 380.6 MHz/V at tt. The oscillator's bank must be MIM in every unit,
so that ring is replaced.

## Runs with an all-MIM bank on the temperature-flat bias

The next table gives the all-MIM sizings that were run after it, in order,
as hand runs of the ring_bands script's band sweeps (tt at the three taps,
ss at 1.35 V and the mid tap, ff at 1.35 V, the mid and the low tap) and of
the ring_top script at ss, -40 C, on the bias of the merge of 2026-12-22
(run folder /work/runs/ring2/exp, about 5 to 12 CPU minutes a sizing).
Every one keeps 24/16 um switches and the placement's wire loads. The last
row was run through signoff (`signoff sim signoff/pll.toml ring_bands` at
tt and ss, ring_top at ss and -40 C, run folders /work/runs/ring2/c2_*).

| Sizing | Band 5 at tt (MHz) | Gain at tt (MHz/V) | Top at ss (MHz) | Cold (MHz) | Missed |
|---|---|---|---|---|---|
| CH0, CH1 MIM 2.5 and 3.7 um, header 1.63, footer 1.22 times | 795.6 | 411.1 | 1049.5 | 858.0 | gain, band steps at ss 1.160 and 1.164 |
| CH0, CH1 2.35 and 3.49 um, header 1.547, footer 1.158 times | 770.2 | 403.4 | 995.5 | 817.8 | gain, top |
| The same caps, header 1.93, footer 1.02 times | 730.1 | 427.1 | 951.3 | 782.8 | band 6 picked for 800 MHz, cold |
| Band 3 as the lock band: CH0 to CL1 1.48, 2.14, 3.8, 2.97 and 4.35 um, header 1.6, footer 1.2 times | 972 (band 3 at 806) | 421.2 | 1100.5 | 894.3 | gain, band steps at ss up to 1.173, band 0 at the low tap at ff 613.8 MHz |
| CH0, CH1 2.48 and 3.68 um, header 2.036, footer 1.076 times | 755.6 | 388.8 | 1005.8 | 821.6 | band steps at ss 1.151 and 1.152 |
| The same caps, header 2.3, footer 1.04 times | 749.3 | 432.3 | 997.7 | 815.9 | band 6 picked (845.6 MHz), cold |
| The same caps, header 2.66, footer 1.025 times | 755.2 | 382.4 | 1006.3 | 822.2 | met, but p0 held at 0.34 V at ss and 1.35 V by the 6.5 um holds |
| The same with 10 um holds, header 2.68, footer 1.035 times | 751.6 | 425.9 | 995.1 | 813.8 | band 6 picked (845.7 MHz), cold |
| CH0, CH1 2.5 and 3.71 um, header 2.756, footer 1.064 times, through signoff (commit 3f54d40) | 770.5 | 390.2 | 1025 | 835.2 | gain above the 390 MHz/V kept as margin for the loop |

## Cause

The gain row reads the slope of the band that the band search picks at
the mid tap, where 800 MHz would lock. The search takes the band whose
32-cycle count (25 MHz a count at N = 16) lies nearest 32, the lower band
on a tie. Band 5 therefore keeps the lock only while band 6 reads at least
850 MHz when band 5 reads 750 to 775 MHz. The gain rises with band 5's
frequency at the mid tap, about 0.5 MHz/V a MHz, because the lock then
moves down the window where the relative slope of the V-to-I is larger.

A MIM capacitor runs 17 to 25 % heavier against the stage's own load at ss
than at tt, and more so the smaller it is. The steps from band 5 to 6 and
from 6 to 7 are therefore 0.015 to 0.03 larger at ss, and with at most 1.15
at ss they come to at most 1.13 and 1.12 at tt. Band 7 at tt is then at
most 1.26 times band 5, and the top at ss is band 5 at tt times 1.26 times
the ratio of band 7 at ss and 1.35 V to band 7 at tt at the mid tap.

The gate-switched nfets had hidden much of this. With hi1 high, the gate
capacitor is full while its node sits below vdd less a threshold, and the
node's high level falls as the current rises, so the capacitor grows with
vctrl. Band 5 of that ring rose 1.409 times from the low to the high tap at
tt against 1.432 times with MIM CH0 and CH1 on the same stages (a hand run
of the ring of commit 05b8ed4 and the first MIM sizing above), and the gain
at the same band 5 frequency was about 5 % lower. A heavier MIM band also
tunes a little less steeply than a lighter one at the same frequency, but
putting the lock in band 3 to use that leaves only the binary lower set
below it, whose three steps span at most 1.41, and band 0 at the low tap at
ff missed.

The remaining factor is the ring's own spread. At the top of the window at
ss the ring is limited by its pull-up side, at the mid tap at tt by its
pull-down side, and at the cold high tap again by its pull-up side. Band 7
at ss and 1.35 V over band 7 at tt rose from 1.017 with header and footer
at 1.63 and 1.22 times to 1.058 at 2.66 and 1.025 times, and band 7 at the
cold high tap over band 7 at tt from 0.831 to 0.865. A wider header also
lifts the held nodes before the ring starts, so the holds grow with it.

## Fix

Every bank capacitor is MIM. CH0 and CH1 are 2.5 and 3.71 um, sized so
that the steps from band 5 to 7 read 1.148 and 1.147 at ss. The header is
2.734 and the footer 1.056 times its width of commit c72802d (183.2 um in
12 fingers, 47.1 um in 6), the latch header and footer follow, and the
holds and dummy holds are 10 um, which hold p0 at 0.2 V at ss and 1.35 V.
The bank decoder's hi gates drive switch gates only again and are back to
the lo gates' size. The placement in the blocks document carries the new
bank and cell, and the node wire stays at 15 fF.

The ring of commit f447c64 then read the figures of the next table
(`signoff sim signoff/pll.toml ring_bands --corner CORNER`, and `ring_top
--corner ss --at temp=-40`, 2026-12-22, run folders /work/runs/ring2/rb_tt,
rb_ss, rb_ff and top_sscold).

| Figure | tt | ss | ff |
|---|---|---|---|
| band 7 at 1.35 V (MHz) | 1196 | 1017 | 1454 |
| band 0 at the low tap (MHz) | 405.5 | 310.7 | 540.5 |
| band 7 at the high tap (MHz) | 1141 | 960.3 | 1409 |
| largest band step | 1.129 | 1.148 | 1.113 |
| oscillator gain at the lock point (MHz/V) | 386.8 | - | - |
| band 5 and 6 at the mid tap (MHz) | 764.2, 862.5 | 618.7, 710.1 | 972.1, 1082 |
| CPU minutes | 2.75 | 2.63 | 4.75 |

Band 7 at the high tap at ss and -40 C read 828.9 MHz in 0.42 CPU minutes.
Band 6 sits 12.5 MHz above the 850 MHz at which the search would take it
for 800 MHz at tt, so a mismatch sample can lock in band 6. One of three
samples of the phases bench at tt did (band 5 at 746 MHz there).
