*------------------------------------------------------------------------------
* tune_force.sp    tap select and buffer onto vctrl
*------------------------------------------------------------------------------

.subckt tune_force vdd vss force sel0 sel1 ib_force vtap_lo vtap_mid vtap_hi vctrl

* control inverters
XMFBN   forceb  force  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMFBP   forceb  force  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMS0BN  sel0b   sel0   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMS0BP  sel0b   sel0   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMS1BN  sel1b   sel1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMS1BP  sel1b   sel1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* tap mux, sel0 then sel1
XMLON    pair  sel0b  vtap_lo   vss  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMLOP    pair  sel0   vtap_lo   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMIDN   pair  sel0   vtap_mid  vss  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMIDP   pair  sel0b  vtap_mid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPAIRN  tap   sel1b  pair      vss  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPAIRP  tap   sel1   pair      vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMHIN    tap   sel1   vtap_hi   vss  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMHIP    tap   sel1b  vtap_hi   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58

* bias from ib_force
XMB0  vbp       vbp     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58
XMBS  ib_force  forceb  vbp  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ opens the sink while force is low
XMBU  vbp       force   vdd  vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMB1  vbn       vbp     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58
XMB2  vbn       vbn     vss  vss  sky130_fd_pr__nfet_01v8      w=5     l=1     ad=1.45   as=1.45   pd=10.58  ps=10.58
XMBD  vbn       forceb  vss  vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMB3  vcp       vbn     vss  vss  sky130_fd_pr__nfet_01v8      w=5     l=1     ad=1.45   as=1.45   pd=10.58  ps=10.58
XMB4  vcp       vcp     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.25  l=1     ad=0.3625 as=0.3625 pd=3.08   ps=3.08  $ small, so the folding sources keep their headroom
XMB5  vcn       vbp     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58
XMB6  vcn       vcn     vss  vss  sky130_fd_pr__nfet_01v8      w=0.84  l=1     ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* input pairs
XMTN  ntail    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=5   l=1    ad=1.45   as=1.45   pd=10.58  ps=10.58
XMN1  fold_pa  sense  ntail  vss  sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMN2  fold_pb  tap    ntail  vss  sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMTP  ptail    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
XMP1  fold_na  sense  ptail  vdd  sky130_fd_pr__pfet_01v8_lvt  w=20  l=0.5  ad=5.8    as=5.8    pd=40.58  ps=40.58
XMP2  fold_nb  tap    ptail  vdd  sky130_fd_pr__pfet_01v8_lvt  w=20  l=0.5  ad=5.8    as=5.8    pd=40.58  ps=40.58

* folded cascode
XMSA  fold_pa  vbp     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=40  l=2    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMSB  fold_pb  vbp     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=40  l=2    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMCA  mirror   vcp     fold_pa  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMCB  stage1   vcp     fold_pb  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMKA  mirror   vcn     fold_na  vss  sky130_fd_pr__nfet_01v8      w=5   l=0.5  ad=1.45   as=1.45   pd=10.58  ps=10.58
XMKB  stage1   vcn     fold_nb  vss  sky130_fd_pr__nfet_01v8      w=5   l=0.5  ad=1.45   as=1.45   pd=10.58  ps=10.58
XMMA  fold_na  mirror  vss      vss  sky130_fd_pr__nfet_01v8      w=20  l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58
XMMB  fold_nb  mirror  vss      vss  sky130_fd_pr__nfet_01v8      w=20  l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58

* output stage
XMOP  drive   stage1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=40  l=0.5   ad=11.6   as=11.6   pd=80.58  ps=80.58  $ standard threshold keeps stage1 clear of the pfet cascode
XMON  drive   vbn     vss  vss  sky130_fd_pr__nfet_01v8  w=40  l=1     ad=11.6   as=11.6   pd=80.58  ps=80.58  $ 80 uA, so a full-range step never cuts XMOP off
XMOU  stage1  force   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* compensation
XCC   drive  stage1  sky130_fd_pr__cap_mim_m3_1  w=25  l=25

* switches onto vctrl
XMWN  vctrl  force   drive  vss  sky130_fd_pr__nfet_01v8_lvt  w=6   l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMWP  vctrl  forceb  drive  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ low threshold, so mid-rail conducts at ss and -40 C
XMKN  sense  force   vctrl  vss  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMKP  sense  forceb  vctrl  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2   l=0.35  ad=0.58   as=0.58   pd=4.58   ps=4.58

* wire estimates, removed once drawn
Cw1   pair    vss  3f
Cw2   tap     vss  5f
Cw3   sense   vss  5f
Cw4   stage1  vss  5f
Cw5   drive   vss  10f

.ends
