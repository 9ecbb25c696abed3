*------------------------------------------------------------------------------
* v2i.sp        tuning and fixed currents into the ring's gates
*------------------------------------------------------------------------------

.subckt v2i vdd vss en vctrl ib_v2i vbp vbn

* enable inverter
XMNE   enb    en     vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPE   enb    en     vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* fixed share, a degenerated copy of ib_v2i
XRR    vdd    sref   vss    sky130_fd_pr__res_high_po_0p35  l=18  $ 0.4 V at 20 uA keeps the mirror's own noise low
XMR    ib_v2i ib_v2i sref        vdd   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16   as=1.16   pd=8.58   ps=8.58
XRF0   vdd    sfix0  vss    sky130_fd_pr__res_high_po_0p35  l=18
XMF0   fix    ib_v2i sfix0       vdd   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16   as=1.16   pd=8.58   ps=8.58
XRF1   vdd    sfix1  vss    sky130_fd_pr__res_high_po_0p35  l=18
XMF1   fix    ib_v2i sfix1       vdd   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16   as=1.16   pd=8.58   ps=8.58
XRF2   vdd    sfix2  vss    sky130_fd_pr__res_high_po_0p35  l=18
XMF2   fix    ib_v2i sfix2       vdd   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16   as=1.16   pd=8.58   ps=8.58
XRF3   vdd    sfix3  vss    sky130_fd_pr__res_high_po_0p35  l=18
XMF3   fix    ib_v2i sfix3       vdd   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMFE   vbn    enb    fix         vdd   sky130_fd_pr__pfet_01v8     w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

* tuning current
XMT    tune   vctrl  stune       vss   sky130_fd_pr__nfet_01v8_lvt w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58
XRT    stune  btune  vss    sky130_fd_pr__res_high_po_0p35  l=3.8
XMTE   btune  en     vss         vss   sky130_fd_pr__nfet_01v8     w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMTD   tune   tune   vdd         vdd   sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58
XMTC   vbn    tune   vdd         vdd   sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58

* gate diodes
XMDN   vbn    vbn    vss         vss   sky130_fd_pr__nfet_01v8     w=4     l=0.3   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMC    vbp    vbn    vss         vss   sky130_fd_pr__nfet_01v8     w=4     l=0.3   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMDP   vbp    vbp    vdd         vdd   sky130_fd_pr__pfet_01v8_lvt w=6     l=0.35  ad=1.74   as=1.74   pd=12.58  ps=12.58

* off state
XMON   vbn    enb    vss         vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMOP   vbp    en     vdd         vdd   sky130_fd_pr__pfet_01v8     w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* wire estimates, removed once drawn
Cw1    tune   vss    3f
Cw2    fix    vss    3f
Cw3    ib_v2i vss    3f
.ends
