* cells for the terminal walk of the jitter estimate

.subckt stage rail_top rail_bottom in out
XMP    out  in  rail_top     rail_top     sky130_fd_pr__pfet_01v8  w=2  l=0.15
XMN    out  in  bot          rail_bottom  sky130_fd_pr__nfet_01v8  w=1
+      l=0.15
.ends

.subckt ring vdd vss en enb p0 p1
XMSN   rail_n  en   vss  vss  sky130_fd_pr__nfet_01v8  w=160  l=0.15  nf=8  $ rail switch
XMSP   rail_p  enb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=320  l=0.15  nf=16
XS1    rail_p  rail_n  p0  p1  stage
.ends
