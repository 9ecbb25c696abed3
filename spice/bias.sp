*------------------------------------------------------------------------------
* bias.sp    flat unit current, current sinks and tune taps
*------------------------------------------------------------------------------

* One tap step is eleven segments of the loop filter's R1 segment, 141 kOhm
* at tt, carrying a copy of Iu. Iu is the sum of a weak-inversion
* beta-multiplier share, which rises with temperature, and a VGS/R share,
* which falls. Every resistor here is the same res_high_po segment, so the
* step is a voltage that hardly moves with temperature times a ratio of
* segment counts.
.subckt bias_tap_step a b sub
XR1  a   n1  sub  sky130_fd_pr__res_high_po_0p35  l=12.3
XR2  n1  n2  sub  sky130_fd_pr__res_high_po_0p35  l=12.3
XR3  n2  n3  sub  sky130_fd_pr__res_high_po_0p35  l=12.3
XR4  n3  n4  sub  sky130_fd_pr__res_high_po_0p35  l=12.3
XR5  n4  n5  sub  sky130_fd_pr__res_high_po_0p35  l=12.3
XR6  n5  n6  sub  sky130_fd_pr__res_high_po_0p35  l=12.3
XR7  n6  n7  sub  sky130_fd_pr__res_high_po_0p35  l=12.3
XR8  n7  n8  sub  sky130_fd_pr__res_high_po_0p35  l=12.3
XR9  n8  n9  sub  sky130_fd_pr__res_high_po_0p35  l=12.3
XR10 n9  n10 sub  sky130_fd_pr__res_high_po_0p35  l=12.3
XR11 n10 b   sub  sky130_fd_pr__res_high_po_0p35  l=12.3
.ends

.subckt bias_five_segments a b sub
XR1  a   n1  sub  sky130_fd_pr__res_high_po_0p35  l=12.3
XR2  n1  n2  sub  sky130_fd_pr__res_high_po_0p35  l=12.3
XR3  n2  n3  sub  sky130_fd_pr__res_high_po_0p35  l=12.3
XR4  n3  n4  sub  sky130_fd_pr__res_high_po_0p35  l=12.3
XR5  n4  b   sub  sky130_fd_pr__res_high_po_0p35  l=12.3
.ends

.subckt bias vdd vss en ib_pump ib_amp ib_v2i ib_force vtap_lo vtap_mid vtap_hi

* enable
XMEN    enb       en    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMEP    enb       en    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMOFFN  vbn       enb   vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMOFFR  vbn_ptat  enb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMOFFG  gate_ctat enb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMOFFP  vbp       en    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMOFFC  vbp_ctat  en    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* beta multiplier, rising share
XMN1  vbn_ptat  vbn_ptat  vss    vss  sky130_fd_pr__nfet_01v8  w=2.5   l=2        ad=0.725  as=0.725  pd=5.58   ps=5.58   $ weak inversion, so this share tracks kT/q
XMN2  vbp       vbn_ptat  degen  vss  sky130_fd_pr__nfet_01v8  w=22.5  l=2  nf=9  ad=3.625  as=3.625  pd=27.9   ps=27.9   $ K = 9
XMP1  vbn_ptat  vbp       vdd    vdd  sky130_fd_pr__pfet_01v8  w=10    l=2        ad=2.9    as=2.9    pd=20.58  ps=20.58
XMP2  vbp       vbp       vdd    vdd  sky130_fd_pr__pfet_01v8  w=10    l=2        ad=2.9    as=2.9    pd=20.58  ps=20.58
XRB1   degen   degen1  vss  sky130_fd_pr__res_high_po_0p35  l=12.3  $ eight segments with K = 9 give 0.78 uA at tt
XRB2   degen1  degen2  vss  sky130_fd_pr__res_high_po_0p35  l=12.3
XRB3   degen2  degen3  vss  sky130_fd_pr__res_high_po_0p35  l=12.3
XRB4   degen3  degen4  vss  sky130_fd_pr__res_high_po_0p35  l=12.3
XRB5   degen4  degen5  vss  sky130_fd_pr__res_high_po_0p35  l=12.3
XRB6   degen5  degen6  vss  sky130_fd_pr__res_high_po_0p35  l=12.3
XRB7   degen6  degen7  vss  sky130_fd_pr__res_high_po_0p35  l=12.3
XRB8   degen7  vss     vss  sky130_fd_pr__res_high_po_0p35  l=12.3

* start-up
XMSK  vbp   kick      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMSU  kick  enb       vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=16       ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ under 1 uA, weaker than the four-unit sense copy at every corner
XMSS  kick  vbn_ptat  vss  vss  sky130_fd_pr__nfet_01v8  w=10    l=2  nf=4  ad=1.45   as=2.175  pd=11.16  ps=16.74
XMSD  kick  enb       vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15     ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* VGS/R, falling share
* The beta multiplier's own current biases XMC1, so this share starts with it
* and needs no start-up of its own. The source segments lower XMC1's gain,
* because without them the loop through gate_ctat and ref_ctat rang for
* microseconds at ss and -40 C.
XMPC  gate_ctat  vbp        vdd       vdd  sky130_fd_pr__pfet_01v8      w=10  l=2        ad=2.9    as=2.9    pd=20.58  ps=20.58  $ copy of the rising share
XMC1  gate_ctat  ref_ctat   src_ctat  vss  sky130_fd_pr__nfet_01v8      w=30  l=2  nf=3  ad=5.8    as=5.8    pd=41.16  ps=41.16  $ low density, so its VGS falls steeply with temperature
XMC2  vbp_ctat   gate_ctat  ref_ctat  vss  sky130_fd_pr__nfet_01v8_lvt  w=10  l=2        ad=2.9    as=2.9    pd=20.58  ps=20.58  $ lvt for headroom at 1.71 V, -40 C
XMCP  vbp_ctat   vbp_ctat   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=4        ad=2.9    as=2.9    pd=20.58  ps=20.58  $ lvt for headroom; long, so its copies match at unequal drain voltages
XRS1   src_ctat  src1  vss  sky130_fd_pr__res_high_po_0p35  l=12.3
XRS2   src1      src2  vss  sky130_fd_pr__res_high_po_0p35  l=12.3
XRS3   src2      vss   vss  sky130_fd_pr__res_high_po_0p35  l=12.3
XRC1   ref_ctat  ref1  vss  bias_five_segments  $ 25 segments give 1.62 uA at tt
XRC2   ref1      ref2  vss  bias_five_segments
XRC3   ref2      ref3  vss  bias_five_segments
XRC4   ref3      ref4  vss  bias_five_segments
XRC5   ref4      vss   vss  bias_five_segments

* unit current, sum of the two shares
XMSP  vbn  vbp       vdd  vdd  sky130_fd_pr__pfet_01v8      w=10   l=2  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMSC  vbn  vbp_ctat  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=4  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMNS  vbn  vbn       vss  vss  sky130_fd_pr__nfet_01v8      w=2.5  l=2  ad=0.725  as=0.725  pd=5.58   ps=5.58

* pump unit current, 2.4 uA
XMPUMP  ib_pump  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=2.5  l=2  ad=0.725  as=0.725  pd=5.58   ps=5.58

* pump amplifier, 9.4 uA
XMAMP  ib_amp  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=10  l=2  nf=4  ad=1.45   as=2.175  pd=11.16  ps=16.74

* V-to-I reference, 18.8 uA
XMV2I  ib_v2i  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=2  nf=8  ad=2.9    as=3.625  pd=22.32  ps=27.9

* tap buffer, 9.4 uA
XMFORCE  ib_force  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=10  l=2  nf=4  ad=1.45   as=2.175  pd=11.16  ps=16.74

* tap ladder on a copy of Iu
XMLP  vtap_hi  vbp       vdd  vdd  sky130_fd_pr__pfet_01v8      w=10   l=2  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMLC  vtap_hi  vbp_ctat  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=4  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMLN  vtap_lo  vbn       vss  vss  sky130_fd_pr__nfet_01v8      w=2.5  l=2  ad=0.725  as=0.725  pd=5.58   ps=5.58
XSHI   vtap_hi   vtap_mid  vss  bias_tap_step
XSLO   vtap_mid  vtap_lo   vss  bias_tap_step

* mid tap at vdd/2
XMDP  divtop  enb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMDN  divbot  en   vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XSD1   divtop    divmid1   vss  bias_tap_step
XSD2   divmid1   vtap_mid  vss  bias_tap_step
XSD3   vtap_mid  divmid2   vss  bias_tap_step
XSD4   divmid2   divbot    vss  bias_tap_step

* wire estimates, removed once drawn
Cw1   vbn       vss  20f
Cw2   vbp       vss  5f
Cw3   vtap_lo   vss  3f
Cw4   vtap_mid  vss  3f
Cw5   vtap_hi   vss  3f
Cw6   vbp_ctat  vss  5f

.ends
