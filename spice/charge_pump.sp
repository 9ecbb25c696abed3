*------------------------------------------------------------------------------
* charge_pump.sp    steered charge pump with replica amplifier
*------------------------------------------------------------------------------

.subckt charge_pump vdd vss en ib_pump ib_amp up upb dn dnb c0 c1 c2 vctrl

*------------------------------------------------------------------------------
* Code select
*------------------------------------------------------------------------------

* code inverters
XMC0N   c0b           c0           vss           vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMC0P   c0b           c0           vdd           vdd         sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29    as=0.29    pd=2.58   ps=2.58
XMC1N   c1b           c1           vss           vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMC1P   c1b           c1           vdd           vdd         sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29    as=0.29    pd=2.58   ps=2.58
XMC2N   c2b           c2           vss           vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMC2P   c2b           c2           vdd           vdd         sky130_fd_pr__pfet_01v8      w=1     l=0.15        ad=0.29    as=0.29    pd=2.58   ps=2.58

* en is not used here. The PFD holds up and dn low while en is low, so both
* currents run into the dump and every mirror gate stays at its operating
* point. Cutting the bias instead costs several hundred ns at enable.

* source gate select
XMGP0N  gp0           c0           ib_pump       vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMGP0P  gp0           c0b          ib_pump       vdd         sky130_fd_pr__pfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMGP0U  gp0           c0           vdd           vdd         sky130_fd_pr__pfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMGP1N  gp1           c1           ib_pump       vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMGP1P  gp1           c1b          ib_pump       vdd         sky130_fd_pr__pfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMGP1U  gp1           c1           vdd           vdd         sky130_fd_pr__pfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMGP2N  gp2           c2           ib_pump       vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMGP2P  gp2           c2b          ib_pump       vdd         sky130_fd_pr__pfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMGP2U  gp2           c2           vdd           vdd         sky130_fd_pr__pfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58

* sink gate select
XMGN0N  gn0           c0           vbn           vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMGN0P  gn0           c0b          vbn           vdd         sky130_fd_pr__pfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMGN0D  gn0           c0b          vss           vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMGN1N  gn1           c1           vbn           vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMGN1P  gn1           c1b          vbn           vdd         sky130_fd_pr__pfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMGN1D  gn1           c1b          vss           vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMGN2N  gn2           c2           vbn           vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMGN2P  gn2           c2b          vbn           vdd         sky130_fd_pr__pfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMGN2D  gn2           c2b          vss           vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58

*------------------------------------------------------------------------------
* Unit currents
*------------------------------------------------------------------------------

* unit reference
XMREF   ib_pump       ib_pump      vdd           vdd         sky130_fd_pr__pfet_01v8      w=6     l=2           ad=1.74    as=1.74    pd=12.58  ps=12.58  $ long for matching and output resistance

* up sources: two fixed units, then one, two and four for c0, c1, c2
XMU1    source_up     ib_pump      vdd           vdd         sky130_fd_pr__pfet_01v8      w=12    l=2     nf=2  ad=3.48    as=3.48    pd=25.16  ps=25.16
XMU2    source_up     gp0          vdd           vdd         sky130_fd_pr__pfet_01v8      w=6     l=2           ad=1.74    as=1.74    pd=12.58  ps=12.58
XMU3    source_up     gp1          vdd           vdd         sky130_fd_pr__pfet_01v8      w=12    l=2     nf=2  ad=3.48    as=3.48    pd=25.16  ps=25.16
XMU4    source_up     gp2          vdd           vdd         sky130_fd_pr__pfet_01v8      w=24    l=2     nf=4  ad=6.96    as=6.96    pd=50.32  ps=50.32

* down sinks, the same units
XMD1    sink_down     vbn          vss           vss         sky130_fd_pr__nfet_01v8      w=6     l=2     nf=2  ad=1.74    as=1.74    pd=13.16  ps=13.16
XMD2    sink_down     gn0          vss           vss         sky130_fd_pr__nfet_01v8      w=3     l=2           ad=0.87    as=0.87    pd=6.58   ps=6.58
XMD3    sink_down     gn1          vss           vss         sky130_fd_pr__nfet_01v8      w=6     l=2     nf=2  ad=1.74    as=1.74    pd=13.16  ps=13.16
XMD4    sink_down     gn2          vss           vss         sky130_fd_pr__nfet_01v8      w=12    l=2     nf=4  ad=3.48    as=3.48    pd=26.32  ps=26.32

* sink gate diode fed by four units
XMF     vbn           ib_pump      vdd           vdd         sky130_fd_pr__pfet_01v8      w=24    l=2     nf=4  ad=6.96    as=6.96    pd=50.32  ps=50.32
XMG     vbn           vbn          vss           vss         sky130_fd_pr__nfet_01v8      w=12    l=2     nf=4  ad=3.48    as=3.48    pd=26.32  ps=26.32

*------------------------------------------------------------------------------
* Steering switches
*------------------------------------------------------------------------------

* Each switch gate has its own inverter, so all eight switches see the same
* short edge. Driven straight from the PFD, the breaks at mid-range made the
* up and down windows differ by up to 30 ps at 18 uA.

* local drivers
XMLU1   up_n          up           vss           vss         sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29    as=0.29    pd=2.58   ps=2.58
XMLU2   up_n          up           vdd           vdd         sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58    as=0.58    pd=4.58   ps=4.58
XMLU3   up_p          upb          vss           vss         sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29    as=0.29    pd=2.58   ps=2.58
XMLU4   up_p          upb          vdd           vdd         sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58    as=0.58    pd=4.58   ps=4.58
XMLD1   dn_n          dn           vss           vss         sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29    as=0.29    pd=2.58   ps=2.58
XMLD2   dn_n          dn           vdd           vdd         sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58    as=0.58    pd=4.58   ps=4.58
XMLD3   dn_p          dnb          vss           vss         sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29    as=0.29    pd=2.58   ps=2.58
XMLD4   dn_p          dnb          vdd           vdd         sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58    as=0.58    pd=4.58   ps=4.58

* Transmission gates conduct over the whole 0.45 to 1.35 V window, and the
* small devices keep the channel charge moved onto vctrl at each pulse low.

* up onto vctrl or the dump
XMSU1   vctrl         up_n         source_up     vdd         sky130_fd_pr__pfet_01v8      w=1.5   l=0.15        ad=0.435   as=0.435   pd=3.58   ps=3.58
XMSU2   vctrl         up_p         source_up     vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMSU3   dump          up_p         source_up     vdd         sky130_fd_pr__pfet_01v8      w=1.5   l=0.15        ad=0.435   as=0.435   pd=3.58   ps=3.58
XMSU4   dump          up_n         source_up     vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58

* down from vctrl or the dump
XMSD1   vctrl         dn_p         sink_down     vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMSD2   vctrl         dn_n         sink_down     vdd         sky130_fd_pr__pfet_01v8      w=1.5   l=0.15        ad=0.435   as=0.435   pd=3.58   ps=3.58
XMSD3   dump          dn_n         sink_down     vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMSD4   dump          dn_p         sink_down     vdd         sky130_fd_pr__pfet_01v8      w=1.5   l=0.15        ad=0.435   as=0.435   pd=3.58   ps=3.58

*------------------------------------------------------------------------------
* Replica
*------------------------------------------------------------------------------

* four units each way, switches held on
XMRU    replica_up    ib_pump      vdd           vdd         sky130_fd_pr__pfet_01v8      w=24    l=2     nf=4  ad=6.96    as=6.96    pd=50.32  ps=50.32
XMRS1   replica       vss          replica_up    vdd         sky130_fd_pr__pfet_01v8      w=1.5   l=0.15        ad=0.435   as=0.435   pd=3.58   ps=3.58
XMRS2   replica       vdd          replica_up    vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMRS3   replica       vdd          replica_down  vss         sky130_fd_pr__nfet_01v8      w=0.5   l=0.15        ad=0.145   as=0.145   pd=1.58   ps=1.58
XMRS4   replica       vss          replica_down  vdd         sky130_fd_pr__pfet_01v8      w=1.5   l=0.15        ad=0.435   as=0.435   pd=3.58   ps=3.58
XMRD    replica_down  vbn          vss           vss         sky130_fd_pr__nfet_01v8      w=12    l=2     nf=4  ad=3.48    as=3.48    pd=26.32  ps=26.32

* dominant pole of the replica loop
XCREP   replica       vss                                    sky130_fd_pr__cap_mim_m3_1   w=17    l=17

*------------------------------------------------------------------------------
* Amplifier bias
*------------------------------------------------------------------------------

XMAB1   ib_amp        ib_amp       vdd           vdd         sky130_fd_pr__pfet_01v8      w=8     l=1     nf=4  ad=2.32    as=2.32    pd=18.32  ps=18.32
XMAB2   vbn_amp       ib_amp       vdd           vdd         sky130_fd_pr__pfet_01v8      w=2     l=1           ad=0.58    as=0.58    pd=4.58   ps=4.58
XMAB3   vbn_amp       vbn_amp      vss           vss         sky130_fd_pr__nfet_01v8      w=1     l=1           ad=0.29    as=0.29    pd=2.58   ps=2.58

*------------------------------------------------------------------------------
* Replica amplifier
*------------------------------------------------------------------------------

* Each input pair covers one end of the vctrl range (0.45 to 1.35 V), and
* both return their difference current into the sink gate diode vbn, so the
* sinks follow the sources wherever vctrl sits.

* p input pair, 5 uA tail
XMTA    tail_p        ib_amp       vdd           vdd         sky130_fd_pr__pfet_01v8      w=4     l=1     nf=2  ad=1.16    as=1.16    pd=9.16   ps=9.16
XMA1    fold_p        replica      tail_p        tail_p      sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5         ad=1.16    as=1.16    pd=8.58   ps=8.58
XMA2    vbn           vctrl        tail_p        tail_p      sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5         ad=1.16    as=1.16    pd=8.58   ps=8.58
XMA3    fold_p        fold_p       vss           vss         sky130_fd_pr__nfet_01v8      w=1     l=1           ad=0.29    as=0.29    pd=2.58   ps=2.58
XMA4    vbn           fold_p       vss           vss         sky130_fd_pr__nfet_01v8      w=1     l=1           ad=0.29    as=0.29    pd=2.58   ps=2.58

* n input pair, 5 uA tail
XMTB    tail_n        vbn_amp      vss           vss         sky130_fd_pr__nfet_01v8      w=2     l=1     nf=2  ad=0.58    as=0.58    pd=5.16   ps=5.16
XMB1    load_a        replica      tail_n        vss         sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5         ad=0.58    as=0.58    pd=4.58   ps=4.58
XMB2    load_b        vctrl        tail_n        vss         sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5         ad=0.58    as=0.58    pd=4.58   ps=4.58
XMB3    load_a        load_a       vdd           vdd         sky130_fd_pr__pfet_01v8      w=2     l=1           ad=0.58    as=0.58    pd=4.58   ps=4.58
XMB4    load_b        load_b       vdd           vdd         sky130_fd_pr__pfet_01v8      w=2     l=1           ad=0.58    as=0.58    pd=4.58   ps=4.58
XMB5    vbn           load_a       vdd           vdd         sky130_fd_pr__pfet_01v8      w=2     l=1           ad=0.58    as=0.58    pd=4.58   ps=4.58
XMB6    turn          load_b       vdd           vdd         sky130_fd_pr__pfet_01v8      w=2     l=1           ad=0.58    as=0.58    pd=4.58   ps=4.58
XMB7    turn          turn         vss           vss         sky130_fd_pr__nfet_01v8      w=1     l=1           ad=0.29    as=0.29    pd=2.58   ps=2.58
XMB8    vbn           turn         vss           vss         sky130_fd_pr__nfet_01v8      w=1     l=1           ad=0.29    as=0.29    pd=2.58   ps=2.58

*------------------------------------------------------------------------------
* Dump buffer
*------------------------------------------------------------------------------

* Two gain stages with complementary input pairs hold the dump within a
* millivolt of vctrl over 0.45 to 1.35 V. Any offset moves the switched
* nodes at every pulse and lands on vctrl as net charge.

* cascode biases, 5 uA
XMDB1   dump_vcn      ib_amp       vdd           vdd         sky130_fd_pr__pfet_01v8      w=4     l=1           ad=1.16    as=1.16    pd=8.58   ps=8.58
XMDB2   dump_vcn      dump_vcn     vss           vss         sky130_fd_pr__nfet_01v8      w=0.42  l=2           ad=0.1218  as=0.1218  pd=1.42   ps=1.42  $ lifts the folding sinks above 0.2 V
XMDB3   dump_vcp      vbn_amp      vss           vss         sky130_fd_pr__nfet_01v8      w=2     l=1           ad=0.58    as=0.58    pd=4.58   ps=4.58
XMDB4   dump_vcp      dump_vcp     vdd           vdd         sky130_fd_pr__pfet_01v8_lvt  w=1     l=1           ad=0.29    as=0.29    pd=2.58   ps=2.58  $ keeps the n pair out of triode at 1.35 V and 125 C

* input pairs, 5 uA tails
XMDTN   dump_ntail    vbn_amp      vss           vss         sky130_fd_pr__nfet_01v8      w=2     l=1           ad=0.58    as=0.58    pd=4.58   ps=4.58
XMDN1   dump_fpa      dump         dump_ntail    vss         sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.5         ad=2.9     as=2.9     pd=20.58  ps=20.58
XMDN2   dump_fpb      vctrl        dump_ntail    vss         sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.5         ad=2.9     as=2.9     pd=20.58  ps=20.58
XMDTP   dump_ptail    ib_amp       vdd           vdd         sky130_fd_pr__pfet_01v8      w=4     l=1           ad=1.16    as=1.16    pd=8.58   ps=8.58
XMDP1   dump_fna      dump         dump_ptail    dump_ptail  sky130_fd_pr__pfet_01v8_lvt  w=20    l=0.5         ad=5.8     as=5.8     pd=40.58  ps=40.58
XMDP2   dump_fnb      vctrl        dump_ptail    dump_ptail  sky130_fd_pr__pfet_01v8_lvt  w=20    l=0.5         ad=5.8     as=5.8     pd=40.58  ps=40.58

* folded cascode, 10 uA a branch
XMDSA   dump_fpa      ib_amp       vdd           vdd         sky130_fd_pr__pfet_01v8      w=8     l=1           ad=2.32    as=2.32    pd=16.58  ps=16.58
XMDSB   dump_fpb      ib_amp       vdd           vdd         sky130_fd_pr__pfet_01v8      w=8     l=1           ad=2.32    as=2.32    pd=16.58  ps=16.58
XMDCA   dump_mirror   dump_vcp     dump_fpa      vdd         sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5         ad=2.9     as=2.9     pd=20.58  ps=20.58
XMDCB   dump_stage    dump_vcp     dump_fpb      vdd         sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5         ad=2.9     as=2.9     pd=20.58  ps=20.58
XMDKA   dump_mirror   dump_vcn     dump_fna      vss         sky130_fd_pr__nfet_01v8      w=5     l=0.5         ad=1.45    as=1.45    pd=10.58  ps=10.58
XMDKB   dump_stage    dump_vcn     dump_fnb      vss         sky130_fd_pr__nfet_01v8      w=5     l=0.5         ad=1.45    as=1.45    pd=10.58  ps=10.58
XMDMA   dump_fna      dump_mirror  vss           vss         sky130_fd_pr__nfet_01v8      w=10    l=1           ad=2.9     as=2.9     pd=20.58  ps=20.58
XMDMB   dump_fnb      dump_mirror  vss           vss         sky130_fd_pr__nfet_01v8      w=10    l=1           ad=2.9     as=2.9     pd=20.58  ps=20.58

* output stage, 20 uA
XMDOP   dump          dump_stage   vdd           vdd         sky130_fd_pr__pfet_01v8      w=10    l=0.5         ad=2.9     as=2.9     pd=20.58  ps=20.58
XMDON   dump          vbn_amp      vss           vss         sky130_fd_pr__nfet_01v8      w=8     l=1           ad=2.32    as=2.32    pd=16.58  ps=16.58
XCDC    dump          dump_stage                             sky130_fd_pr__cap_mim_m3_1   w=20    l=20  $ settles a 0.45 V tap step within 200 ns

* dump node hold
XCDUMP  dump          vss                                    sky130_fd_pr__cap_mim_m3_1   w=20    l=20

* wire estimates, removed once drawn
Cw1     source_up     vss                             5f
Cw2     sink_down     vss                             5f
Cw3     dump          vss                             10f

.ends
