*------------------------------------------------------------------------------
* clock_dummy.sp    prescaler clock-pin load for buffers 1 to 7
*------------------------------------------------------------------------------

* The same clock devices as the prescaler's three flops. Two of the input-stage
* pfets and one output-stage nfet have their terminals on the opposite rail, so
* they form no channel. In the prescaler these sit behind a data device that is
* off about half of the time, and this split keeps the buffer's edges within
* 0.15 ps of buffer 0 at the tt, ss and ff corners. Devices with the same size
* and terminals are merged into fingers of one device.

.subckt clock_dummy vdd vss clk

* channel formed
XMP1  vdd  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15        ad=0.435  as=0.435  pd=3.58   ps=3.58   $ first flop input stage
XMP2  vdd  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.1  l=0.15  nf=3  ad=0.609  as=0.609  pd=5.94   ps=5.94   $ three output stages
XMN1  vss  clk  vss  vss  sky130_fd_pr__nfet_01v8  w=5    l=0.15  nf=5  ad=1.45   as=1.45   pd=12.9   ps=12.9   $ five clock nfets

* no channel
XMP3  vss  clk  vss  vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15  nf=2  ad=0.87   as=0.87   pd=7.16   ps=7.16
XMN2  vdd  clk  vdd  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends
