*------------------------------------------------------------------------------
* clock_dummy.sp    prescaler clock-pin load for buffers 1 to 7
*------------------------------------------------------------------------------

* The same clock devices as the prescaler's three flops. Two of the input-stage
* pfets and one output-stage nfet have their terminals on the opposite rail, so
* they form no channel. In the prescaler these sit behind a data device that is
* off about half of the time, and this split keeps the buffer's edges within
* 0.15 ps of buffer 0 at the tt, ss and ff corners.

.subckt clock_dummy vdd vss clk

* first flop
XMP1  vdd  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
XMP2  vdd  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.7  l=0.15  ad=0.203  as=0.203  pd=1.98  ps=1.98
XMN1  vss  clk  vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN2  vdd  clk  vdd  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* second flop
XMP3  vss  clk  vss  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
XMP4  vdd  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.7  l=0.15  ad=0.203  as=0.203  pd=1.98  ps=1.98
XMN3  vss  clk  vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN4  vss  clk  vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* third flop
XMP5  vss  clk  vss  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
XMP6  vdd  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.7  l=0.15  ad=0.203  as=0.203  pd=1.98  ps=1.98
XMN5  vss  clk  vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN6  vss  clk  vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
.ends
