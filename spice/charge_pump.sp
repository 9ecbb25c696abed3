*------------------------------------------------------------------------------
* charge_pump.sp    steered charge pump with replica amplifier
*------------------------------------------------------------------------------

.subckt charge_pump vdd vss en ib_pump ib_amp up upb dn dnb c0 c1 c2 vctrl

*------------------------------------------------------------------------------
* Enable and code
*------------------------------------------------------------------------------

* control inverters
XMEN    enb           en       vss           vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMEP    enb           en       vdd           vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMC0N   c0b           c0       vss           vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMC0P   c0b           c0       vdd           vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMC1N   c1b           c1       vss           vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMC1P   c1b           c1       vdd           vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMC2N   c2b           c2       vss           vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMC2P   c2b           c2       vdd           vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* shutdown
* Pull both bias gates to their rails when en is low, so every source, sink
* and amplifier stops and vctrl can be forced without a fight.
XMOFF1  ib_pump       en       vdd           vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMOFF2  ib_amp        en       vdd           vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMOFF3  vbn           enb      vss           vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMOFF4  vbn_amp       enb      vss           vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* source gate select
XMGP0N  gp0           c0       ib_pump       vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMGP0P  gp0           c0b      ib_pump       vdd      sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMGP0U  gp0           c0       vdd           vdd      sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMGP1N  gp1           c1       ib_pump       vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMGP1P  gp1           c1b      ib_pump       vdd      sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMGP1U  gp1           c1       vdd           vdd      sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMGP2N  gp2           c2       ib_pump       vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMGP2P  gp2           c2b      ib_pump       vdd      sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMGP2U  gp2           c2       vdd           vdd      sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* sink gate select
XMGN0N  gn0           c0       vbn           vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMGN0P  gn0           c0b      vbn           vdd      sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMGN0D  gn0           c0b      vss           vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMGN1N  gn1           c1       vbn           vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMGN1P  gn1           c1b      vbn           vdd      sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMGN1D  gn1           c1b      vss           vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMGN2N  gn2           c2       vbn           vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMGN2P  gn2           c2b      vbn           vdd      sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMGN2D  gn2           c2b      vss           vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

*------------------------------------------------------------------------------
* Unit currents
*------------------------------------------------------------------------------

* unit reference
XMREF   ib_pump       ib_pump  vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58  $ long for matching and output resistance

* up sources, four fixed units
XMU1    source_up     ib_pump  vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMU2    source_up     ib_pump  vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMU3    source_up     ib_pump  vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMU4    source_up     ib_pump  vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58

* up sources, code units
XMU5    source_up     gp0      vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMU6    source_up     gp1      vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMU7    source_up     gp1      vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMU8    source_up     gp2      vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMU9    source_up     gp2      vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMU10   source_up     gp2      vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMU11   source_up     gp2      vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58

* down sinks, four fixed units
XMD1    sink_down     vbn      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
XMD2    sink_down     vbn      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
XMD3    sink_down     vbn      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
XMD4    sink_down     vbn      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58

* down sinks, code units
XMD5    sink_down     gn0      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
XMD6    sink_down     gn1      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
XMD7    sink_down     gn1      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
XMD8    sink_down     gn2      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
XMD9    sink_down     gn2      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
XMD10   sink_down     gn2      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
XMD11   sink_down     gn2      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58

* sink gate diode fed by four units
XMF1    vbn           ib_pump  vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMF2    vbn           ib_pump  vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMF3    vbn           ib_pump  vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMF4    vbn           ib_pump  vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMG1    vbn           vbn      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
XMG2    vbn           vbn      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
XMG3    vbn           vbn      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
XMG4    vbn           vbn      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58

*------------------------------------------------------------------------------
* Steering switches
*------------------------------------------------------------------------------

XMSU1   vctrl         upb      source_up     vdd      sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 20 mV at 22 uA
XMSU2   dump          up       source_up     vdd      sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD1   vctrl         dn       sink_down     vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSD2   dump          dnb      sink_down     vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

*------------------------------------------------------------------------------
* Replica
*------------------------------------------------------------------------------

* four units each way, switches held on
XMRU1   replica_up    ib_pump  vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMRU2   replica_up    ib_pump  vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMRU3   replica_up    ib_pump  vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMRU4   replica_up    ib_pump  vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=2     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMRS1   replica       vss      replica_up    vdd      sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMRS2   replica       vdd      replica_down  vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMRD1   replica_down  vbn      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
XMRD2   replica_down  vbn      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
XMRD3   replica_down  vbn      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
XMRD4   replica_down  vbn      vss           vss      sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58

* dominant pole of the replica loop
XCREP   replica       vss                             sky130_fd_pr__cap_mim_m3_1   w=17   l=17

*------------------------------------------------------------------------------
* Amplifier bias
*------------------------------------------------------------------------------

XMAB1   ib_amp        ib_amp   vdd           vdd      sky130_fd_pr__pfet_01v8      w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMAB2   ib_amp        ib_amp   vdd           vdd      sky130_fd_pr__pfet_01v8      w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMAB3   ib_amp        ib_amp   vdd           vdd      sky130_fd_pr__pfet_01v8      w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMAB4   ib_amp        ib_amp   vdd           vdd      sky130_fd_pr__pfet_01v8      w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMAB5   vbn_amp       ib_amp   vdd           vdd      sky130_fd_pr__pfet_01v8      w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMAB6   vbn_amp       vbn_amp  vss           vss      sky130_fd_pr__nfet_01v8      w=1    l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58

*------------------------------------------------------------------------------
* Replica amplifier
*------------------------------------------------------------------------------

* Each input pair covers one end of the vctrl range (0.45 to 1.35 V), and
* both return their difference current into the sink gate diode vbn, so the
* sinks follow the sources wherever vctrl sits.

* p input pair, 5 uA tail
XMTA1   tail_p        ib_amp   vdd           vdd      sky130_fd_pr__pfet_01v8      w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMTA2   tail_p        ib_amp   vdd           vdd      sky130_fd_pr__pfet_01v8      w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMA1    fold_p        replica  tail_p        tail_p   sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMA2    vbn           vctrl    tail_p        tail_p   sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMA3    fold_p        fold_p   vss           vss      sky130_fd_pr__nfet_01v8      w=1    l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMA4    vbn           fold_p   vss           vss      sky130_fd_pr__nfet_01v8      w=1    l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58

* n input pair, 5 uA tail
XMTB1   tail_n        vbn_amp  vss           vss      sky130_fd_pr__nfet_01v8      w=1    l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMTB2   tail_n        vbn_amp  vss           vss      sky130_fd_pr__nfet_01v8      w=1    l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMB1    load_a        replica  tail_n        vss      sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB2    load_b        vctrl    tail_n        vss      sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB3    load_a        load_a   vdd           vdd      sky130_fd_pr__pfet_01v8      w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB4    load_b        load_b   vdd           vdd      sky130_fd_pr__pfet_01v8      w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB5    vbn           load_a   vdd           vdd      sky130_fd_pr__pfet_01v8      w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB6    turn          load_b   vdd           vdd      sky130_fd_pr__pfet_01v8      w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB7    turn          turn     vss           vss      sky130_fd_pr__nfet_01v8      w=1    l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMB8    vbn           turn     vss           vss      sky130_fd_pr__nfet_01v8      w=1    l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58

*------------------------------------------------------------------------------
* Dump buffer
*------------------------------------------------------------------------------

* p input follower, 30 uA tail
XMTC1   tail_pc       ib_amp   vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=1     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMTC2   tail_pc       ib_amp   vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=1     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMTC3   tail_pc       ib_amp   vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=1     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMTC4   tail_pc       ib_amp   vdd           vdd      sky130_fd_pr__pfet_01v8      w=6    l=1     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMC1    fold_pc       vctrl    tail_pc       tail_pc  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMC2    fold_pc       vctrl    tail_pc       tail_pc  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMC3    dump          dump     tail_pc       tail_pc  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMC4    dump          dump     tail_pc       tail_pc  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMC5    fold_pc       fold_pc  vss           vss      sky130_fd_pr__nfet_01v8      w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMC6    dump          fold_pc  vss           vss      sky130_fd_pr__nfet_01v8      w=4    l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58

* n input follower, 30 uA tail
XMTE1   tail_nd       vbn_amp  vss           vss      sky130_fd_pr__nfet_01v8      w=6    l=1     ad=1.74   as=1.74   pd=12.58  ps=12.58
XMTE2   tail_nd       vbn_amp  vss           vss      sky130_fd_pr__nfet_01v8      w=6    l=1     ad=1.74   as=1.74   pd=12.58  ps=12.58
XME1    load_nd       vctrl    tail_nd       vss      sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
XME2    dump          dump     tail_nd       vss      sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
XME3    load_nd       load_nd  vdd           vdd      sky130_fd_pr__pfet_01v8      w=8    l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
XME4    load_nd       load_nd  vdd           vdd      sky130_fd_pr__pfet_01v8      w=8    l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
XME5    dump          load_nd  vdd           vdd      sky130_fd_pr__pfet_01v8      w=8    l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
XME6    dump          load_nd  vdd           vdd      sky130_fd_pr__pfet_01v8      w=8    l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58

* dump node hold
XCDUMP  dump          vss                             sky130_fd_pr__cap_mim_m3_1   w=20   l=20

* wire estimates, removed once drawn
Cw1     source_up     vss                             5f
Cw2     sink_down     vss                             5f
Cw3     dump          vss                             10f

.ends
