*------------------------------------------------------------------------------
* prescaler.sp    TSPC dual-modulus divide by 4 or 5
*------------------------------------------------------------------------------

* The counters switch on the rising edge of q2, three input cycles before the
* first flop samples mc, so the swallow counter has that long to settle mc.

.subckt prescaler vdd vss clk mc out

* first flop, q1 = not (q2 or q3 and mc)
XMP1   u1   q2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ three in series
XMP2   u2   q3   u1   vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMP3   u2   mc   u1   vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMP4   x1   clk  u2   vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
XMN1   x1   q2   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMN2   x1   q3   v1   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMN3   v1   mc   vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMP5   y1   clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.7   l=0.15  ad=0.203   as=0.203   pd=1.98   ps=1.98
XMN4   y1   x1   w1   vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
XMN5   w1   clk  vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMP6   q1   y1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMN6   q1   clk  z1   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMN7   z1   y1   vss  vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58

* second flop, q2b = not q1
XMP7   u3   q1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMP8   x2   clk  u3   vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
XMN8   x2   q1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMP9   y2   clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.7   l=0.15  ad=0.203   as=0.203   pd=1.98   ps=1.98
XMN9   y2   x2   w2   vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
XMN10  w2   clk  vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMP10  q2b  y2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMN11  q2b  clk  z2   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMN12  z2   y2   vss  vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58

* third flop, q3 = not q2b
XMP11  u4   q2b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMP12  x3   clk  u4   vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
XMN13  x3   q2b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMP13  y3   clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.7   l=0.15  ad=0.203   as=0.203   pd=1.98   ps=1.98
XMN14  y3   x3   w3   vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
XMN15  w3   clk  vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMP14  q3   y3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMN16  q3   clk  z3   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMN17  z3   y3   vss  vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58

* q2 for the first flop
XMP15  q2   q2b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
XMN18  q2   q2b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* output driver
XMP16  mid  q2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMN19  mid  q2   vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMP17  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74    as=1.74    pd=12.58  ps=12.58  $ seven counter flops and wire
XMN20  out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58

* wire estimates, removed once drawn
Cw1    q2b  vss  1f
Cw2    out  vss  5f
.ends
