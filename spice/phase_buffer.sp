*------------------------------------------------------------------------------
* phase_buffer.sp    ring tap to lane-sampler clock buffer
*------------------------------------------------------------------------------

.subckt phase_buffer vdd vss in out

* first stage
XMN1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=9     l=0.15  ad=2.61   as=2.61   pd=18.58  ps=18.58   $ twice the first cut, for matching
XMP1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=11    l=0.15  ad=3.19   as=3.19   pd=22.58  ps=22.58

* output stage
XMN2  out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=10    l=0.15  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 120 ps edges into 130 fF
XMP2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.15  ad=5.8    as=5.8    pd=40.58  ps=40.58

* wire estimates, removed once drawn
Cw1   mid  vss  2f
Cw2   out  vss  5f
.ends
