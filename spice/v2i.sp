*------------------------------------------------------------------------------
* v2i.sp        tuning and fixed currents into the ring's gates
*------------------------------------------------------------------------------

* Every branch is two units wide (resistors in pairs) at the voltages of one,
* because the relative noise that reaches vbn and vbp halves in power with
* each doubling of current.
.subckt v2i vdd vss en vctrl ib_v2i vbp vbn

* enable inverter
XMNE   enb    en     vss         vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145  as=0.145  pd=1.58   ps=1.58
XMPE   enb    en     vdd         vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58

* start-up trickle from the bias
XRR    vdd    sref   vss    sky130_fd_pr__res_high_po_0p35  l=18
XMR    ib_v2i ib_v2i sref        vdd   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35        ad=1.16   as=1.16   pd=8.58   ps=8.58
XMSB   vg     ib_v2i vdd         vdd   sky130_fd_pr__pfet_01v8_lvt w=0.84  l=8           ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ under 1 uA, so the bias sets a small part of vg

* Start-up for the self-biased fixed share. Its trickle alone takes about
* 250 ns at ss to charge the follower's gate, so while vg is low XMKS pulls
* fix down and the loop's own mirror lifts vg.
XMKU   kick   enb    vdd         vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=8           ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weaker than XMKD once vg is up
XMKD   kick   vg     vss         vss   sky130_fd_pr__nfet_01v8     w=0.42  l=2           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMKO   kick   enb    vss         vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMKS   fix    kick   vss         vss   sky130_fd_pr__nfet_01v8     w=0.84  l=1           ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* fixed share
XMD2   vg     vg     vm          vss   sky130_fd_pr__nfet_01v8_lvt w=32    l=2           ad=9.28   as=9.28   pd=64.58  ps=64.58
XMD1   vm     vm     vss         vss   sky130_fd_pr__nfet_01v8     w=32    l=2           ad=9.28   as=9.28   pd=64.58  ps=64.58
XMFX   fix    vg     sfix        vss   sky130_fd_pr__nfet_01v8_lvt w=182.4 l=2     nf=8  ad=26.45  as=33.06  pd=2.32   ps=48.5
XRFA   sfix   ffoot  vss    sky130_fd_pr__res_high_po_0p35  l=5.6
XRFB   sfix   ffoot  vss    sky130_fd_pr__res_high_po_0p35  l=5.6
XMFE   ffoot  en     vss         vss   sky130_fd_pr__nfet_01v8     w=32    l=0.15  nf=8  ad=4.64   as=5.8    pd=2.32   ps=10.9

* fixed-share mirror, its copy into vg closing the self-bias loop
XRFDA  vdd    sfd    vss    sky130_fd_pr__res_high_po_0p35  l=1.17
XRFDB  vdd    sfd    vss    sky130_fd_pr__res_high_po_0p35  l=1.17
XMFD   fix    fix    sfd         vdd   sky130_fd_pr__pfet_01v8_lvt w=192   l=0.7   nf=8  ad=27.84  as=34.8   pd=2.32   ps=50.9
XRFCA  vdd    sfc    vss    sky130_fd_pr__res_high_po_0p35  l=1.17
XRFCB  vdd    sfc    vss    sky130_fd_pr__res_high_po_0p35  l=1.17
XMFC   vbn    fixf   sfc         vdd   sky130_fd_pr__pfet_01v8_lvt w=192   l=0.7   nf=8  ad=27.84  as=34.8   pd=2.32   ps=50.9   $ gate on the filter node
XRSA   vdd    ss     vss    sky130_fd_pr__res_high_po_0p35  l=11.85
XRSB   vdd    ss     vss    sky130_fd_pr__res_high_po_0p35  l=11.85
XMS    vg     fix    ss          vdd   sky130_fd_pr__pfet_01v8_lvt w=32    l=0.7         ad=9.28   as=9.28   pd=64.58  ps=64.58

* Fixed-share gate filter. XMFC's gate follows fix through XMWF and XMWN,
* each held just below threshold by a replica, so the fixed share's noise
* reaches vbn only below about 1 kHz. Their wells are tied to fix (the nfets
* in a p-well over deep n-well), because a reverse-biased junction on fixf
* moved vbn by 20 mV at 125 C through the filter. With XMWF alone the
* operating point at ff failed, since it cannot lift fixf when gmin pulls
* it down.
XMWF   fixf   wg     fix         fix   sky130_fd_pr__pfet_01v8_lvt w=0.42  l=16          ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 1/610 of XMWR's W/L
XMWR   wg     wg     fix         fix   sky130_fd_pr__pfet_01v8_lvt w=16    l=1     nf=2  ad=2.32   as=4.64   pd=0.58   ps=17.16
XMWS   wg     vm     vss         vss   sky130_fd_pr__nfet_01v8     w=0.42  l=16          ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 35 to 90 nA from XMD1
XMWN   fixf   wn     fix         fix   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=16          ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 1/610 of XMWM's W/L
XMWM   wn     wn     fix         fix   sky130_fd_pr__nfet_01v8_lvt w=16    l=1     nf=2  ad=2.32   as=4.64   pd=0.58   ps=17.16
XMWP   wn     tm     vdd         vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42  l=20          ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 1/10 of XMTM
XCF    fixf   vdd    sky130_fd_pr__cap_mim_m3_1  w=50    l=50                                                              $ 5 pF, 0.05 to 0.3 GOhm with the pair

* Start-up bypass. XMB ties fixf to fix from the enable until hold, charged by
* a copy of XMD1's current, reaches the inverter's threshold 0.2 to 0.4 us
* later. A bypass on the ring's enable would stay closed in the model's noise
* run, which holds the ring disabled, and would open at once in a start from
* rest, where one enable serves bias, V-to-I and ring.
XMTR   hold   enb    vss         vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMTS   tm     vm     vss         vss   sky130_fd_pr__nfet_01v8     w=1     l=4           ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 1/64 of XMD1, 0.3 to 0.6 uA
XMTM   tm     tm     vdd         vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42  l=2           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMTA   hold   tm     vdd         vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42  l=2           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XCT    hold   vss    sky130_fd_pr__cap_mim_m3_1  w=5.5   l=5.5
XMIN   byp    hold   vss         vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1           ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long against the slow ramp's crowbar current
XMIP   byp    hold   vdd         vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMJN   bypb   byp    vss         vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMJP   bypb   byp    vdd         vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMB    fixf   bypb   fix         fix   sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  nf=2  ad=2.32   as=4.64   pd=0.58   ps=17.16  $ wide for fix at 0.68 V at ss_cold
XMBD   fixf   byp    fixf        fix   sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35        ad=2.32   as=2.32   pd=16.58  ps=16.58  $ half of XMB, cancels most of its charge

* tuning current and its mirror
XMT    tune   vctrl  stune       vss   sky130_fd_pr__nfet_01v8_lvt w=320   l=1     nf=8  ad=46.4   as=58     pd=2.32   ps=82.9
XRTA   stune  btune  vss    sky130_fd_pr__res_high_po_0p35  l=10.46
XRTB   stune  btune  vss    sky130_fd_pr__res_high_po_0p35  l=10.46
XMTE   btune  en     vss         vss   sky130_fd_pr__nfet_01v8     w=32    l=0.15  nf=8  ad=4.64   as=5.8    pd=2.32   ps=10.9
XRTDA  vdd    std    vss    sky130_fd_pr__res_high_po_0p35  l=1.29
XRTDB  vdd    std    vss    sky130_fd_pr__res_high_po_0p35  l=1.29
XMTD   tune   tune   std         vdd   sky130_fd_pr__pfet_01v8_lvt w=160   l=0.7   nf=8  ad=23.2   as=29     pd=2.32   ps=42.9
XRTCA  vdd    stc    vss    sky130_fd_pr__res_high_po_0p35  l=1.29
XRTCB  vdd    stc    vss    sky130_fd_pr__res_high_po_0p35  l=1.29
XMTC   vbn    tune   stc         vdd   sky130_fd_pr__pfet_01v8_lvt w=160   l=0.7   nf=8  ad=23.2   as=29     pd=2.32   ps=42.9

* gate diodes
XMDN   vbn    vbn    sdn         vss   sky130_fd_pr__nfet_01v8     w=64    l=2.4   nf=4  ad=9.28   as=13.92  pd=1.16   ps=33.74
XRDN0A sdn    dn1    vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRDN0B sdn    dn1    vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRDN1A dn1    dn2    vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRDN1B dn1    dn2    vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRDN2A dn2    dn3    vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRDN2B dn2    dn3    vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRDN3A dn3    dn4    vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRDN3B dn3    dn4    vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRDN4A dn4    dn5    vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRDN4B dn4    dn5    vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRDN5A dn5    vss    vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRDN5B dn5    vss    vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XMC    vbp    vbn    sc          vss   sky130_fd_pr__nfet_01v8     w=64    l=2.4   nf=4  ad=9.28   as=13.92  pd=1.16   ps=33.74
XRC0A  sc     c1     vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRC0B  sc     c1     vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRC1A  c1     c2     vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRC1B  c1     c2     vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRC2A  c2     c3     vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRC2B  c2     c3     vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRC3A  c3     c4     vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRC3B  c3     c4     vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRC4A  c4     c5     vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRC4B  c4     c5     vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRC5A  c5     vss    vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XRC5B  c5     vss    vss    sky130_fd_pr__res_high_po_5p73  l=2.01
XMDP   vbp    vbp    vdd         vdd   sky130_fd_pr__pfet_01v8_lvt w=24    l=0.7         ad=6.96   as=6.96   pd=48.58  ps=48.58

* off state
XMON   vbn    enb    vss         vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMOP   vbp    en     vdd         vdd   sky130_fd_pr__pfet_01v8     w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58

* wire estimates, removed once drawn
Cw1    tune   vss    3f
Cw2    vg     vss    3f
Cw3    ib_v2i vss    3f
Cw4    fix    vss    3f
Cw5    hold   vss    3f
.ends
