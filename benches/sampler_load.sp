*------------------------------------------------------------------------------
* sampler_load.sp    clock input of four lane samplers
*------------------------------------------------------------------------------

* StrongARM clock pins only: the tail and the two reset devices switch
* against their real internal nodes, so the Miller charge that the buffer
* sees is kept. The latch is left out and the data inputs sit at the top of
* their common-mode range, where the tail node swings most.
*
* The four samplers are identical and move together, so they are merged into
* one of four fingers a device, which simulates four times faster.

.subckt sampler_load vdd vss clk

* tails
XMT   tail  clk   vss   vss  sky130_fd_pr__nfet_01v8  w=8   nf=4  l=0.15  ad=2.32  as=2.32  pd=18.32  ps=18.32  $ four 2 um tails

* input pairs
XMIP  outn  vdd   tail  vss  sky130_fd_pr__nfet_01v8  w=16  nf=4  l=0.15  ad=4.64  as=4.64  pd=34.32  ps=34.32
XMIN  outp  vdd   tail  vss  sky130_fd_pr__nfet_01v8  w=16  nf=4  l=0.15  ad=4.64  as=4.64  pd=34.32  ps=34.32

* reset devices
XMRP  outp  clk   vdd   vdd  sky130_fd_pr__pfet_01v8  w=4   nf=4  l=0.15  ad=1.16  as=1.16  pd=10.32  ps=10.32  $ four 1 um resets
XMRN  outn  clk   vdd   vdd  sky130_fd_pr__pfet_01v8  w=4   nf=4  l=0.15  ad=1.16  as=1.16  pd=10.32  ps=10.32

* latch and wiring inside the samplers
Cl1   outp  vss  12f
Cl2   outn  vss  12f

* distribution wire to the four lanes
Cwire clk   vss  100f
.ends
