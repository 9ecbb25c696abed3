*------------------------------------------------------------------------------
* program_counter.sp    loadable down counter for the P count
*------------------------------------------------------------------------------

* The count runs from P down to 1 and is held inverted in c2b..c0b. A state
* left by power-up runs down through 0 and 7 to 2, so no reset is needed.
* fdiv and load come straight from the terminal flop, because decoding the
* count glitches when several bits change and the PFD would take a glitch for
* an edge.

.subckt program_counter vdd vss clk p0 p1 p2 load fdiv

* load and fdiv drivers
XMP1   loadb    tc       vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN1   loadb    tc       vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMP2   load     loadb    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
XMN2   load     loadb    vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMP3   fdivb    tc       vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN3   fdivb    tc       vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMP4   fdiv     fdivb    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
XMN4   fdiv     fdivb    vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* true count
XMP5   c0       c0b      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMN5   c0       c0b      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMP6   c1       c1b      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMN6   c1       c1b      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMP7   c2       c2b      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMN7   c2       c2b      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* borrow into bit 2
XMP8   borrowb  c1b      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMP9   borrowb  c0b      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMN8   borrowb  c1b      n1   vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN9   n1       c0b      vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMP10  borrow   borrowb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMN10  borrow   borrowb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* bit 1 decrement
XMP11  n2       c1b      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP12  n2       c0       vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP13  e1       c1       n2   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP14  e1       c0b      n2   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN11  e1       c1b      n3   vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN12  n3       c0       vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN13  e1       c1       n4   vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN14  n4       c0b      vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86

* bit 2 decrement
XMP15  n5       c2b      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP16  n5       borrowb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP17  e2       c2       n5   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP18  e2       borrow   n5   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN15  e2       c2b      n6   vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN16  n6       borrowb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN17  e2       c2       n7   vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN18  n7       borrow   vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86

* count of two
XMP19  twob     c2b      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMP20  twob     c1       vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMP21  twob     c0b      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMN19  twob     c2b      n8   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMN20  n8       c1       n9   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMN21  n9       c0b      vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* bit 0 flop
XMP22  n10      load     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP23  n10      p0       vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP24  n11      loadb    n10  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP25  n11      c0b      n10  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP26  x0       clk      n11  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN22  x0       load     n12  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN23  n12      p0       vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN24  x0       loadb    n13  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN25  n13      c0b      vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMP27  y0       clk      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
XMN26  y0       x0       n14  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN27  n14      clk      vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMP28  c0b      y0       vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN28  c0b      clk      n15  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN29  n15      y0       vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86

* bit 1 flop
XMP29  n16      load     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP30  n16      p1       vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP31  n17      loadb    n16  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP32  n17      e1       n16  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP33  x1       clk      n17  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN30  x1       load     n18  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN31  n18      p1       vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN32  x1       loadb    n19  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN33  n19      e1       vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMP34  y1       clk      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
XMN34  y1       x1       n20  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN35  n20      clk      vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMP35  c1b      y1       vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN36  c1b      clk      n21  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN37  n21      y1       vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86

* bit 2 flop
XMP36  n22      load     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP37  n22      p2       vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP38  n23      loadb    n22  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP39  n23      e2       n22  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP40  x2       clk      n23  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN38  x2       load     n24  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN39  n24      p2       vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN40  x2       loadb    n25  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN41  n25      e2       vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMP41  y2       clk      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
XMN42  y2       x2       n26  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN43  n26      clk      vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMP42  c2b      y2       vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN44  c2b      clk      n27  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN45  n27      y2       vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86

* terminal count flop
XMP43  n28      load     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP44  n29      twob     n28  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMP45  x3       clk      n29  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMN46  x3       load     vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN47  x3       twob     vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMP46  y3       clk      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
XMN48  y3       x3       n30  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMN49  n30      clk      vss  vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMP47  tc       y3       vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58  ps=3.58  $ drives load and fdiv buffers
XMN50  tc       clk      n31  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMN51  n31      y3       vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* wire estimates, removed once drawn
Cw1    load  vss  5f
Cw2    fdiv  vss  5f
.ends
