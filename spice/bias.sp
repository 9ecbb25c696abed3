*------------------------------------------------------------------------------
* bias.sp    beta-multiplier bias, current sinks and tune taps
*------------------------------------------------------------------------------

* One tap step is eleven segments of the loop filter's R1 segment, 141 kOhm
* at tt. Iu is set in weak inversion and rises with temperature, so the step
* is kept near 0.28 V at tt to hold the low tap above 0.45 V at ss, 125 C.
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

.subckt bias vdd vss en ib_pump ib_amp ib_v2i ib_force vtap_lo vtap_mid vtap_hi

* enable
XMEN    enb  en   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMEP    enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMOFFN  vbn  enb  vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMOFFP  vbp  en   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* beta multiplier
XMN1  vbn  vbn  vss    vss  sky130_fd_pr__nfet_01v8  w=2.5  l=2        ad=0.725  as=0.725  pd=5.58   ps=5.58  $ weak inversion, tap spacing tracks kT/q
XMN2  vbp  vbn  degen  vss  sky130_fd_pr__nfet_01v8  w=15   l=2  nf=6  ad=2.175  as=2.9    pd=16.74  ps=22.32  $ K = 6
XMP1  vbn  vbp  vdd    vdd  sky130_fd_pr__pfet_01v8  w=10   l=2        ad=2.9    as=2.9    pd=20.58  ps=20.58
XMP2  vbp  vbp  vdd    vdd  sky130_fd_pr__pfet_01v8  w=10   l=2        ad=2.9    as=2.9    pd=20.58  ps=20.58
XRB1   degen   degen1  vss  sky130_fd_pr__res_high_po_0p35  l=12.3
XRB2   degen1  degen2  vss  sky130_fd_pr__res_high_po_0p35  l=12.3
XRB3   degen2  vss     vss  sky130_fd_pr__res_high_po_0p35  l=12.3

* start-up
XMSK  vbp   kick  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMSU  kick  enb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=8        ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ weaker than the sense copy at every corner
XMSS  kick  vbn   vss  vss  sky130_fd_pr__nfet_01v8  w=5     l=2  nf=2  ad=0.725  as=1.45   pd=5.58   ps=11.16
XMSD  kick  enb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15     ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* pump unit current, 2 uA
XMPUMP  ib_pump  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=2.5  l=2  ad=0.725  as=0.725  pd=5.58   ps=5.58

* pump amplifier, 10 uA
XMAMP  ib_amp  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=12.5  l=2  nf=5  ad=2.175  as=2.175  pd=16.74  ps=16.74

* V-to-I reference, 20 uA
XMV2I  ib_v2i  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=25  l=2  nf=10  ad=3.625  as=4.35   pd=27.9   ps=33.48

* tap buffer, 10 uA
XMFORCE  ib_force  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=12.5  l=2  nf=5  ad=2.175  as=2.175  pd=16.74  ps=16.74

* tap ladder on a copy of Iu
XMLP  vtap_hi  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10   l=2  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMLN  vtap_lo  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=2.5  l=2  ad=0.725  as=0.725  pd=5.58   ps=5.58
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

.ends
