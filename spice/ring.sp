*------------------------------------------------------------------------------
* ring.sp       four-stage pseudo-differential current-starved ring
*------------------------------------------------------------------------------

.subckt ring_inverter top_rail bottom_rail nwell sub vbp vbn in out
XMH    top    vbp    top_rail    nwell sky130_fd_pr__pfet_01v8_lvt w=24    l=0.35  ad=6.96   as=6.96   pd=48.58  ps=48.58  $ 4x the v2i's vbp diode
XMP    out    in     top         nwell sky130_fd_pr__pfet_01v8     w=10    l=0.15  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMN    out    in     bot         sub   sky130_fd_pr__nfet_01v8     w=5     l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58
XMF    bot    vbn    bottom_rail sub   sky130_fd_pr__nfet_01v8     w=16    l=0.3   ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 4x the v2i's vbn diode
.ends

* The latch is starved from the same gates so that its strength tracks the stage's.
.subckt ring_latch top_rail bottom_rail nwell sub vbp vbn in out
XMH    top    vbp    top_rail    nwell sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35  ad=2.32   as=2.32   pd=16.58  ps=16.58
XMP    out    in     top         nwell sky130_fd_pr__pfet_01v8     w=1.4   l=0.15  ad=0.406  as=0.406  pd=3.38   ps=3.38
XMN    out    in     bot         sub   sky130_fd_pr__nfet_01v8     w=0.7   l=0.15  ad=0.203  as=0.203  pd=1.98   ps=1.98
XMF    bot    vbn    bottom_rail sub   sky130_fd_pr__nfet_01v8     w=6     l=0.3   ad=1.74   as=1.74   pd=12.58  ps=12.58
.ends

.subckt ring_bank vss node s0 s1 s2
XC0    node   plate0 sky130_fd_pr__cap_mim_m3_1  w=1.5  l=1.5
XC1    node   plate1 sky130_fd_pr__cap_mim_m3_1  w=2.2  l=2.17
XC2    node   plate2 sky130_fd_pr__cap_mim_m3_1  w=3.2  l=3.1
XMS0   plate0 s0     vss         vss   sky130_fd_pr__nfet_01v8     w=0.7   l=0.15  ad=0.203  as=0.203  pd=1.98   ps=1.98
XMS1   plate1 s1     vss         vss   sky130_fd_pr__nfet_01v8     w=1.4   l=0.15  ad=0.406  as=0.406  pd=3.38   ps=3.38
XMS2   plate2 s2     vss         vss   sky130_fd_pr__nfet_01v8     w=2.8   l=0.15  ad=0.812  as=0.812  pd=6.18   ps=6.18
.ends

.subckt ring vdd vss en vbp vbn b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7

* enable and band code inverters
XMNenb enb    en     vss         vss   sky130_fd_pr__nfet_01v8     w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ drives the rail switches
XMPenb enb    en     vdd         vdd   sky130_fd_pr__pfet_01v8     w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMNs0  s0     b0     vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPs0  s0     b0     vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNs1  s1     b1     vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPs1  s1     b1     vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNs2  s2     b2     vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPs2  s2     b2     vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* rail switches, so the stages stop while the v2i runs
XMSP0  rail_p enb    vdd         vdd   sky130_fd_pr__pfet_01v8     w=15    l=0.15  ad=4.35   as=4.35   pd=30.58  ps=30.58
XMSP1  rail_p enb    vdd         vdd   sky130_fd_pr__pfet_01v8     w=15    l=0.15  ad=4.35   as=4.35   pd=30.58  ps=30.58
XMSP2  rail_p enb    vdd         vdd   sky130_fd_pr__pfet_01v8     w=15    l=0.15  ad=4.35   as=4.35   pd=30.58  ps=30.58
XMSP3  rail_p enb    vdd         vdd   sky130_fd_pr__pfet_01v8     w=15    l=0.15  ad=4.35   as=4.35   pd=30.58  ps=30.58
XMSN0  rail_n en     vss         vss   sky130_fd_pr__nfet_01v8     w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XMSN1  rail_n en     vss         vss   sky130_fd_pr__nfet_01v8     w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XMSN2  rail_n en     vss         vss   sky130_fd_pr__nfet_01v8     w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XMSN3  rail_n en     vss         vss   sky130_fd_pr__nfet_01v8     w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58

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

* band banks, switches closed for band 0
XB0     vss  p0  s0  s1  s2  ring_bank
XB1     vss  p1  s0  s1  s2  ring_bank
XB2     vss  p2  s0  s1  s2  ring_bank
XB3     vss  p3  s0  s1  s2  ring_bank
XB4     vss  p4  s0  s1  s2  ring_bank
XB5     vss  p5  s0  s1  s2  ring_bank
XB6     vss  p6  s0  s1  s2  ring_bank
XB7     vss  p7  s0  s1  s2  ring_bank

* While en is low, and until the header gate has come down, p0 is held low
* and p4 high, so the ring starts in its differential mode and never in the
* even-loop latch. The release waits for vbp because it follows vbn in the v2i.
XMRP   ready  vbp    vdd         vdd   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMRN   ready  enb    vss         vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNW   wait   ready  vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPW   wait   ready  vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNG   go     wait   vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPG   go     wait   vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMHN   p0     wait   vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMHP   p4     go     vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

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
