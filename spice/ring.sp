*------------------------------------------------------------------------------
* ring.sp       four-stage pseudo-differential current-starved ring
*------------------------------------------------------------------------------

.subckt ring_inverter top_rail bottom_rail nwell sub vbp vbn in out
XMH    top    vbp    top_rail    nwell sky130_fd_pr__pfet_01v8_lvt w=72    l=0.7   nf=4  ad=10.44  as=15.66  pd=1.16   ps=37.74  $ 6x the v2i's vbp diode, long for matching
XMP    out    in     top         nwell sky130_fd_pr__pfet_01v8     w=20    l=0.15        ad=5.8    as=5.8    pd=40.58  ps=40.58  $ wide so the header, not the switch, sets the edge at ss
XMN    out    in     bot         sub   sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15        ad=3.48   as=3.48   pd=24.58  ps=24.58
XMF    bot    vbn    bottom_rail sub   sky130_fd_pr__nfet_01v8     w=48    l=0.6   nf=4  ad=6.96   as=10.44  pd=1.16   ps=25.74  $ 6x the v2i's vbn diode, long for matching
.ends

* The latch is starved from the same gates so that its strength tracks the stage's.
.subckt ring_latch top_rail bottom_rail nwell sub vbp vbn in out
XMH    top    vbp    top_rail    nwell sky130_fd_pr__pfet_01v8_lvt w=16    l=0.7         ad=4.64   as=4.64   pd=32.58  ps=32.58
XMP    out    in     top         nwell sky130_fd_pr__pfet_01v8     w=1.4   l=0.15        ad=0.406  as=0.406  pd=3.38   ps=3.38
XMN    out    in     bot         sub   sky130_fd_pr__nfet_01v8     w=0.7   l=0.15        ad=0.203  as=0.203  pd=1.98   ps=1.98
XMF    bot    vbn    bottom_rail sub   sky130_fd_pr__nfet_01v8     w=12    l=0.6         ad=3.48   as=3.48   pd=24.58  ps=24.58
.ends

* The two lighter capacitors come in two sizes, one set for bands 4 to 7 and
* a larger set for bands 0 to 3, so the frequency step stays near 1.12 in
* every band where binary weights would give 1.07 at the bottom.
.subckt ring_bank vss node hi0 hi1 s2 lo0 lo1
XCH0   node   plate0 sky130_fd_pr__cap_mim_m3_1  w=2.14  l=2.14
XCH1   node   plate1 sky130_fd_pr__cap_mim_m3_1  w=3.2   l=3.2
XC2    node   plate2 sky130_fd_pr__cap_mim_m3_1  w=4.76  l=4.76
XCL0   node   plate3 sky130_fd_pr__cap_mim_m3_1  w=2.79  l=2.79
XCL1   node   plate4 sky130_fd_pr__cap_mim_m3_1  w=4.14  l=4.14
XMH0   plate0 hi0    vss         vss   sky130_fd_pr__nfet_01v8     w=1.2   l=0.15        ad=0.348  as=0.348  pd=2.98   ps=2.98
XMH1   plate1 hi1    vss         vss   sky130_fd_pr__nfet_01v8     w=2.5   l=0.15        ad=0.725  as=0.725  pd=5.58   ps=5.58
XMS2   plate2 s2     vss         vss   sky130_fd_pr__nfet_01v8     w=5.4   l=0.15        ad=1.566  as=1.566  pd=11.38  ps=11.38
XML0   plate3 lo0    vss         vss   sky130_fd_pr__nfet_01v8     w=1.9   l=0.15        ad=0.551  as=0.551  pd=4.38   ps=4.38
XML1   plate4 lo1    vss         vss   sky130_fd_pr__nfet_01v8     w=4.1   l=0.15        ad=1.189  as=1.189  pd=8.78   ps=8.78
.ends

.subckt ring vdd vss en vbp vbn b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7

* enable and band code inverters
XMNenb enb    en     vss         vss   sky130_fd_pr__nfet_01v8     w=4     l=0.15        ad=1.16   as=1.16   pd=8.58   ps=8.58   $ drives the rail switches
XMPenb enb    en     vdd         vdd   sky130_fd_pr__pfet_01v8     w=8     l=0.15        ad=2.32   as=2.32   pd=16.58  ps=16.58
XMNs2  s2     b2     vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPs2  s2     b2     vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* bank decoder: hiK closes capacitor K of the upper set while bit K is low in
* bands 4 to 7, loK the same in bands 0 to 3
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

* Rail switches stop the stages while the v2i runs. They are wide because
* their drop comes off the headers' gate drive.
XMSP   rail_p enb    vdd         vdd   sky130_fd_pr__pfet_01v8     w=320   l=0.15  nf=16 ad=46.4   as=52.2   pd=4.64   ps=45.22
XMSN   rail_n en     vss         vss   sky130_fd_pr__nfet_01v8     w=160   l=0.15  nf=8  ad=23.2   as=29     pd=2.32   ps=42.9

* stages, crossover in the last
XS1a    rail_p  rail_n  vdd  vss  vbp  vbn  p0  p5  ring_inverter
XS1b    rail_p  rail_n  vdd  vss  vbp  vbn  p4  p1  ring_inverter
XS2a    rail_p  rail_n  vdd  vss  vbp  vbn  p5  p2  ring_inverter
XS2b    rail_p  rail_n  vdd  vss  vbp  vbn  p1  p6  ring_inverter
XS3a    rail_p  rail_n  vdd  vss  vbp  vbn  p2  p7  ring_inverter
XS3b    rail_p  rail_n  vdd  vss  vbp  vbn  p6  p3  ring_inverter
XS4a    rail_p  rail_n  vdd  vss  vbp  vbn  p7  p4  ring_inverter
XS4b    rail_p  rail_n  vdd  vss  vbp  vbn  p3  p0  ring_inverter

* pair latches
XL0a    rail_p  rail_n  vdd  vss  vbp  vbn  p0  p4  ring_latch
XL0b    rail_p  rail_n  vdd  vss  vbp  vbn  p4  p0  ring_latch
XL1a    rail_p  rail_n  vdd  vss  vbp  vbn  p1  p5  ring_latch
XL1b    rail_p  rail_n  vdd  vss  vbp  vbn  p5  p1  ring_latch
XL2a    rail_p  rail_n  vdd  vss  vbp  vbn  p2  p6  ring_latch
XL2b    rail_p  rail_n  vdd  vss  vbp  vbn  p6  p2  ring_latch
XL3a    rail_p  rail_n  vdd  vss  vbp  vbn  p3  p7  ring_latch
XL3b    rail_p  rail_n  vdd  vss  vbp  vbn  p7  p3  ring_latch

* band banks, the lower set and the heavy capacitor closed for band 0
XB0     vss  p0  hi0 hi1 s2 lo0 lo1  ring_bank
XB1     vss  p1  hi0 hi1 s2 lo0 lo1  ring_bank
XB2     vss  p2  hi0 hi1 s2 lo0 lo1  ring_bank
XB3     vss  p3  hi0 hi1 s2 lo0 lo1  ring_bank
XB4     vss  p4  hi0 hi1 s2 lo0 lo1  ring_bank
XB5     vss  p5  hi0 hi1 s2 lo0 lo1  ring_bank
XB6     vss  p6  hi0 hi1 s2 lo0 lo1  ring_bank
XB7     vss  p7  hi0 hi1 s2 lo0 lo1  ring_bank

* While en is low, and until the header gate has come down, p0 is held low
* and p4 high, so the ring starts in its differential mode and never in the
* even-loop latch. The release waits for vbp because it follows vbn in the v2i.
XMRP   ready  vbp    vdd         vdd   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMRN   ready  enb    vss         vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNW   wait   ready  vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPW   wait   ready  vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNG   go     wait   vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPG   go     wait   vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMHN   p0     wait   vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMHP   p4     go     vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* Every node carries one hold nfet and one hold pfet, live or dummy, so all
* eight see the same load.
XMDP0  p0     vdd    vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDN1  p1     vss    vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDP1  p1     vdd    vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDN2  p2     vss    vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDP2  p2     vdd    vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDN3  p3     vss    vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDP3  p3     vdd    vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDN4  p4     vss    vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDN5  p5     vss    vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDP5  p5     vdd    vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDN6  p6     vss    vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDP6  p6     vdd    vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDN7  p7     vss    vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDP7  p7     vdd    vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* wire estimates, removed once drawn
Cw0    p0    vss    5f
Cw1    p1    vss    5f
Cw2    p2    vss    5f
Cw3    p3    vss    5f
Cw4    p4    vss    5f
Cw5    p5    vss    5f
Cw6    p6    vss    5f
Cw7    p7    vss    5f
Cw8    vbp    vss    20f
Cw9    vbn    vss    20f
Cw10   rail_p vss    30f
Cw11   rail_n vss    30f
.ends
