*------------------------------------------------------------------------------
* swallow_counter.sp    S count of modulus-5 cycles
*------------------------------------------------------------------------------

* S is held as a thermometer code (t0, t1, t2) that is loaded with load and
* shifts toward t0 otherwise, so mc comes straight from a flop and settles one
* flop and two inverter delays after the prescaler edge.

.subckt swallow_counter vdd vss clk s0 s1 load mc

* code decode
XMP1   zero    s1      n1   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMP2   n1      s0      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMN1   zero    s1      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMN2   zero    s0      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMP3   threeb  s1      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMP4   threeb  s0      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMN3   threeb  s1      n2   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMN4   n2      s0      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMP5   loadb   load    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMN5   loadb   load    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* stage 2 flop
XMP6   n3      loadb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP7   n4      threeb  n3   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP8   x2      clk     n4   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN6   x2      loadb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN7   x2      threeb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMP9   y2      clk     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
XMN8   y2      x2      n5   vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN9   n5      clk     vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMP10  t2      y2      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN10  t2      clk     n6   vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN11  n6      y2      vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86

* stage 1 flop
XMP11  n7      load    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP12  n7      s1      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP13  n8      loadb   n7   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP14  n8      t2      n7   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP15  x1      clk     n8   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN12  x1      load    n9   vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN13  n9      s1      vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN14  x1      loadb   n10  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN15  n10     t2      vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMP16  y1      clk     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
XMN16  y1      x1      n11  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN17  n11     clk     vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMP17  t1b     y1      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN18  t1b     clk     n12  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN19  n12     y1      vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86

* stage 0 flop
XMP18  n13     load    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP19  n13     zero    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP20  n14     loadb   n13  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP21  n14     t1b     n13  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP22  x0      clk     n14  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN20  x0      load    n15  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN21  n15     zero    vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN22  x0      loadb   n16  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN23  n16     t1b     vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMP23  y0      clk     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
XMN24  y0      x0      n17  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN25  n17     clk     vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMP24  t0      y0      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN26  t0      clk     n18  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN27  n18     y0      vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86

* mc driver
XMP25  mcb     t0      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN28  mcb     t0      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMP26  mc      mcb     vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
XMN29  mc      mcb     vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* wire estimate, removed once drawn
Cw1    mc  vss  3f
.ends
