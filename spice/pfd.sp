*------------------------------------------------------------------------------
* pfd.sp    two-flip-flop phase-frequency detector
*------------------------------------------------------------------------------

.subckt pfd vdd vss en ref fdiv up upb dn dnb

*------------------------------------------------------------------------------
* Reference flip-flop
*------------------------------------------------------------------------------

* precharge stage
XMR1   stack_r  reset    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMR2   set_r    ref      stack_r  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMR3   set_r    reset    vss      vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* evaluate stage
XMR4   hold_r   set_r    vdd      vdd  sky130_fd_pr__pfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
XMR5   hold_r   ref      foot_r   vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMR6   foot_r   set_r    vss      vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* outputs
* The pass gate stands in for an inverter, so up and upb switch together.
XMR7   pass_r   vdd      hold_r   vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMR8   pass_r   vss      hold_r   vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR9   up       pass_r   vss      vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR10  up       pass_r   vdd      vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR11  inner_r  hold_r   vss      vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMR12  inner_r  hold_r   vdd      vdd  sky130_fd_pr__pfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ wide, so upb falls as up rises
XMR13  upb      inner_r  vss      vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR14  upb      inner_r  vdd      vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58

*------------------------------------------------------------------------------
* Divider flip-flop
*------------------------------------------------------------------------------

* precharge stage
XMF1   stack_f  reset    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMF2   set_f    fdiv     stack_f  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMF3   set_f    reset    vss      vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* evaluate stage
XMF4   hold_f   set_f    vdd      vdd  sky130_fd_pr__pfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
XMF5   hold_f   fdiv     foot_f   vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMF6   foot_f   set_f    vss      vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* outputs
XMF7   pass_f   vdd      hold_f   vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMF8   pass_f   vss      hold_f   vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMF9   dn       pass_f   vss      vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMF10  dn       pass_f   vdd      vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMF11  inner_f  hold_f   vss      vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMF12  inner_f  hold_f   vdd      vdd  sky130_fd_pr__pfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ wide, so dnb falls as dn rises
XMF13  dnb      inner_f  vss      vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMF14  dnb      inner_f  vdd      vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58

*------------------------------------------------------------------------------
* Reset
*------------------------------------------------------------------------------

* both high
XMN1   both     up       series   vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN2   series   dn       vss      vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN3   both     up       vdd      vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMN4   both     dn       vdd      vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* reset gate, also held on while en is low
* The pull-up of this gate is the sized delay of the reset loop. It sets the
* reset pulse to about 210 ps at tt, wide enough to close the dead zone.
XMN5   reset    both     gated    vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN6   gated    en       vss      vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN7   reset    both     vdd      vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ sets the reset pulse
XMN8   reset    en       vdd      vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* wire estimates, removed once drawn
Cw1    up       vss                    3f
Cw2    upb      vss                    3f
Cw3    dn       vss                    3f
Cw4    dnb      vss                    3f
Cw5    reset    vss                    3f

.ends
