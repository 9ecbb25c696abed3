# Top band short of 1000 MHz at ss with the placement's wire loads

The first placement of the ring puts about 14.5 fF of wire on every ring
node, against the 5 fF estimate, and about 1 to 1.6 fF on each MIM bottom
plate. With those loads the ring of commit c72802d could not reach
1000 MHz at ss in band 7 at 1.35 V while keeping the oscillator gain at tt
at or below 400 MHz/V. Every frequency below is from hand runs of the
ring_bands script's band sweeps on ring variants, outside signoff, with
the CI corners' headers (2026-12-22, 02:10 to 04:50). "Band 5 at tt" is
band 5 at the mid tap, "top at ss" band 7 at 1.35 V.

## Runs

The next table gives the sizings that missed, in the order they were run.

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

## Cause

The gain row holds band 5 at tt near 780 MHz, so the top at ss is band 5
at tt times the two top band steps times the ratio of band 7 at ss and
1.35 V to band 7 at tt at the mid tap. Three things held that product
down. The MIM capacitors run about 20 % heavier at ss against the stage
gates (area and edge both move with the capacitor corner), so the top
steps were about 0.015 larger at ss than at tt and had to be sized for
ss. Wider lvt switches raised the top at ss but also the slope of the
band at tt, because the ring's frequency then follows its current more
closely. At the top of the window at ss the ring is limited by its pull-up
side, at the mid tap at tt by its pull-down side, so footer current adds
speed at tt without adding top at ss.

## Fix

The two light capacitors of the upper set are gate-switched nfets (2.13
and 4.59 um by 1 um), whose capacitance follows the stage gates over the
corners, so the top steps read the same at tt and ss and can be set near
1.135 at every corner. The header is 1.63 times and the footer 1.22 times
their earlier widths, the pfet switch 24 um, and the stage devices carry the
finger counts of the placement. `signoff sim signoff/pll.toml ring_bands`
at tt, ss and ff (2026-12-22) then read the top band at 1233, 1009 and
1557 MHz, the gain at tt 380.6 MHz/V, band steps of at most 1.137, 1.139 and
1.141, and band 0 at the low tap at ff 571.9 MHz.
