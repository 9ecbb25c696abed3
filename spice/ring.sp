*------------------------------------------------------------------------------
* ring.sp       four-stage pseudo-differential current-starved ring
*------------------------------------------------------------------------------

* Multi-finger devices carry the finger count of the first placement, and
* the switches share their drain strip between two fingers, so each ring
* node sees half of one switch's drain junction.
.subckt ring_inverter top_rail bottom_rail nwell sub vbp vbn in out
XMH    top    vbp    top_rail    nwell sky130_fd_pr__pfet_01v8_lvt w=244.3 l=0.7   nf=16 ad=35.43  as=39.85  pd=4.64   ps=35.76  $ 10.2x the v2i's vbp diode, 4/3 of its first size for the drawn ring's wiring
XMP    out    in     top         nwell sky130_fd_pr__pfet_01v8     w=24    l=0.15  nf=2  ad=3.48   as=6.96   pd=0.58   ps=25.16  $ wide so the header, not the switch, sets the edge at ss
XMN    out    in     bot         sub   sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15  nf=2  ad=2.32   as=4.64   pd=0.58   ps=17.16
XMF    bot    vbn    foot        sub   sky130_fd_pr__nfet_01v8     w=62.8  l=0.6   nf=8  ad=9.106  as=11.38  pd=2.32   ps=18.6   $ as wide as the header is over its first size, for the top band at ss on the drawn ring
XRF    foot   bottom_rail sub  sky130_fd_pr__res_high_po_5p73  l=1.32   $ 1.54 before the channel's shields; shorter degeneration lifts the top band at ss, -40 C to 816 MHz, and each 0.1 um costs about 0.005 of band 7's span at ss
.ends

* The latch is starved from the same gates so that its strength tracks the stage's.
.subckt ring_latch top_rail bottom_rail nwell sub vbp vbn in out
XMH    top    vbp    top_rail    nwell sky130_fd_pr__pfet_01v8_lvt w=54.32 l=0.7   nf=3  ad=10.5   as=10.5   pd=19.27  ps=19.27
XMP    out    in     top         nwell sky130_fd_pr__pfet_01v8     w=1.4   l=0.15        ad=0.406  as=0.406  pd=3.38   ps=3.38
XMN    out    in     bot         sub   sky130_fd_pr__nfet_01v8     w=0.7   l=0.15        ad=0.203  as=0.203  pd=1.98   ps=1.98
XMF    bot    vbn    foot        sub   sky130_fd_pr__nfet_01v8     w=15.77 l=0.6   nf=3  ad=3.048  as=3.048  pd=6.415  ps=6.415
XRF1   foot   f1     sub  sky130_fd_pr__res_high_po_5p73  l=1.54
XRF2   f1     f2     sub  sky130_fd_pr__res_high_po_5p73  l=1.54
XRF3   f2     f3     sub  sky130_fd_pr__res_high_po_5p73  l=1.54
XRF4   f3     bottom_rail sub  sky130_fd_pr__res_high_po_5p73  l=1.54
.ends

* Every band capacitor is MIM. MIM runs about 20 % heavier against the
* stage gates at ss than at tt, so the steps are sized at ss, where band 5
* to 7 read 1.148 at most. A weak pfet ties each open plate to its node,
* because a plate held only by its off switch floats below ground and
* creeps for over 100 ns after every start or band change.
.subckt ring_bank vdd vss node hi0 hi1 s2 lo0 lo1
XCH0   node   plate0 sky130_fd_pr__cap_mim_m3_1  w=2.5   l=2.5
XCH1   node   plate1 sky130_fd_pr__cap_mim_m3_1  w=3.71  l=3.71
XC2    node   plate2 sky130_fd_pr__cap_mim_m3_1  w=5.5   l=5.5
XCL0   node   plate3 sky130_fd_pr__cap_mim_m3_1  w=3.3   l=3.3
XCL1   node   plate4 sky130_fd_pr__cap_mim_m3_1  w=4.65  l=4.65
XMH0   plate0 hi0    vss         vss   sky130_fd_pr__nfet_01v8     w=1.69  l=0.15        ad=0.4901 as=0.4901 pd=3.96   ps=3.96
XMH1   plate1 hi1    vss         vss   sky130_fd_pr__nfet_01v8     w=3.71  l=0.15  nf=2  ad=0.538  as=1.076  pd=0.58   ps=4.87
XMS2   plate2 s2     vss         vss   sky130_fd_pr__nfet_01v8     w=6.8   l=0.15  nf=2  ad=0.986  as=1.972  pd=0.58   ps=7.96
XML0   plate3 lo0    vss         vss   sky130_fd_pr__nfet_01v8     w=2.46  l=0.15        ad=0.7134 as=0.7134 pd=5.5    ps=5.5
XML1   plate4 lo1    vss         vss   sky130_fd_pr__nfet_01v8     w=5.26  l=0.15  nf=2  ad=0.7627 as=1.525  pd=0.58   ps=6.42
XFH0   node   hi0    plate0      vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XFH1   node   hi1    plate1      vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XFS2   node   s2     plate2      vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XFL0   node   lo0    plate3      vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XFL1   node   lo1    plate4      vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
.ends

.subckt ring vdd vss en vbp vbn b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7

* enable and band code inverters
XMNenb enb    en     vss         vss   sky130_fd_pr__nfet_01v8     w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58
XMPenb enb    en     vdd         vdd   sky130_fd_pr__pfet_01v8     w=8     l=0.15        ad=2.32   as=2.32   pd=16.58  ps=16.58
XMNs2  s2     b2     vss         vss   sky130_fd_pr__nfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPs2  s2     b2     vdd         vdd   sky130_fd_pr__pfet_01v8     w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58

* bank decoder: hiK closes capacitor K of the upper set while bit K is low
* in bands 4 to 7, loK the same in bands 0 to 3
XMNh0a hi0    b0     vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMNh0b hi0    s2     vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPh0a h0m    b0     vdd         vdd   sky130_fd_pr__pfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPh0b hi0    s2     h0m         vdd   sky130_fd_pr__pfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNh1a hi1    b1     vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMNh1b hi1    s2     vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPh1a h1m    b1     vdd         vdd   sky130_fd_pr__pfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPh1b hi1    s2     h1m         vdd   sky130_fd_pr__pfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNl0a lo0    b0     vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMNl0b lo0    b2     vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPl0a l0m    b0     vdd         vdd   sky130_fd_pr__pfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPl0b lo0    b2     l0m         vdd   sky130_fd_pr__pfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMNl1a lo1    b1     vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMNl1b lo1    b2     vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPl1a l1m    b1     vdd         vdd   sky130_fd_pr__pfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPl1b lo1    b2     l1m         vdd   sky130_fd_pr__pfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58

* stages, crossover in the last
XS1a    vdd     vss     vdd  vss  vbp  vbn  p0  p5  ring_inverter
XS1b    vdd     vss     vdd  vss  vbp  vbn  p4  p1  ring_inverter
XS2a    vdd     vss     vdd  vss  vbp  vbn  p5  p2  ring_inverter
XS2b    vdd     vss     vdd  vss  vbp  vbn  p1  p6  ring_inverter
XS3a    vdd     vss     vdd  vss  vbp  vbn  p2  p7  ring_inverter
XS3b    vdd     vss     vdd  vss  vbp  vbn  p6  p3  ring_inverter
XS4a    vdd     vss     vdd  vss  vbp  vbn  p7  p4  ring_inverter
XS4b    vdd     vss     vdd  vss  vbp  vbn  p3  p0  ring_inverter

* pair latches
XL0a    vdd     vss     vdd  vss  vbp  vbn  p0  p4  ring_latch
XL0b    vdd     vss     vdd  vss  vbp  vbn  p4  p0  ring_latch
XL1a    vdd     vss     vdd  vss  vbp  vbn  p1  p5  ring_latch
XL1b    vdd     vss     vdd  vss  vbp  vbn  p5  p1  ring_latch
XL2a    vdd     vss     vdd  vss  vbp  vbn  p2  p6  ring_latch
XL2b    vdd     vss     vdd  vss  vbp  vbn  p6  p2  ring_latch
XL3a    vdd     vss     vdd  vss  vbp  vbn  p3  p7  ring_latch
XL3b    vdd     vss     vdd  vss  vbp  vbn  p7  p3  ring_latch

* band banks, the lower set and the heavy capacitor closed for band 0
XB0     vdd  vss  p0  hi0 hi1 s2 lo0 lo1  ring_bank
XB1     vdd  vss  p1  hi0 hi1 s2 lo0 lo1  ring_bank
XB2     vdd  vss  p2  hi0 hi1 s2 lo0 lo1  ring_bank
XB3     vdd  vss  p3  hi0 hi1 s2 lo0 lo1  ring_bank
XB4     vdd  vss  p4  hi0 hi1 s2 lo0 lo1  ring_bank
XB5     vdd  vss  p5  hi0 hi1 s2 lo0 lo1  ring_bank
XB6     vdd  vss  p6  hi0 hi1 s2 lo0 lo1  ring_bank
XB7     vdd  vss  p7  hi0 hi1 s2 lo0 lo1  ring_bank

* While en is low, and until the header gate has come down, p0 and p7 are
* held low. Both holds work against a header, so they can be nfets, and the
* released state is the differential mode with p7 one edge early, never the
* even-loop latch. The release waits for vbp because it follows vbn in the v2i.
XMRP   ready  vbp    vdd         vdd   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMRN   ready  enb    vss         vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNW   wait   ready  vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPW   wait   ready  vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMH0   p0     wait   vss         vss   sky130_fd_pr__nfet_01v8     w=10    l=0.15  nf=2  ad=1.45   as=2.9    pd=0.58   ps=11.16    $ holds p0 near 0.2 V against the header at ss and 1.35 V
XMH7   p7     wait   vss         vss   sky130_fd_pr__nfet_01v8     w=10    l=0.15  nf=2  ad=1.45   as=2.9    pd=0.58   ps=11.16

* The stages' sources rise when the ring starts and lift vbn through the
* footers' gates. The hold control falls at the same moment, and this
* capacitor takes the same charge back out of vbn.
XCK    wait   vbn    sky130_fd_pr__cap_mim_m3_1  w=5.2   l=5.2

* dummy holds, so all eight nodes see the same load
XMD1   p1     vss    vss         vss   sky130_fd_pr__nfet_01v8     w=10    l=0.15  nf=2  ad=1.45   as=2.9    pd=0.58   ps=11.16
XMD2   p2     vss    vss         vss   sky130_fd_pr__nfet_01v8     w=10    l=0.15  nf=2  ad=1.45   as=2.9    pd=0.58   ps=11.16
XMD3   p3     vss    vss         vss   sky130_fd_pr__nfet_01v8     w=10    l=0.15  nf=2  ad=1.45   as=2.9    pd=0.58   ps=11.16
XMD4   p4     vss    vss         vss   sky130_fd_pr__nfet_01v8     w=10    l=0.15  nf=2  ad=1.45   as=2.9    pd=0.58   ps=11.16
XMD5   p5     vss    vss         vss   sky130_fd_pr__nfet_01v8     w=10    l=0.15  nf=2  ad=1.45   as=2.9    pd=0.58   ps=11.16
XMD6   p6     vss    vss         vss   sky130_fd_pr__nfet_01v8     w=10    l=0.15  nf=2  ad=1.45   as=2.9    pd=0.58   ps=11.16

.ends
