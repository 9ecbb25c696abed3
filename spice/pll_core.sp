*------------------------------------------------------------------------------
* pll_core.sp    alfa-lanes analog core, blocks placed and wired
*------------------------------------------------------------------------------

.subckt pll_core vdd vss ref en_bias en_ring en_pump band0 band1 band2
+ pump0 pump1 pump2 force sel0 sel1 prog0 prog1 prog2 swal0 swal1
+ out0 out1 out2 out3 out4 out5 out6 out7 vctrl fdiv

* bias and tuning
Xbias   vdd vss en_bias ib_pump ib_amp ib_v2i ib_force vtap_lo vtap_mid vtap_hi  bias
Xforce  vdd vss force sel0 sel1 ib_force vtap_lo vtap_mid vtap_hi vctrl  tune_force

* The V-to-I follows the bias enable, not the ring's, so the fixed share has
* settled before the ring is released.
Xv2i    vdd vss en_bias vctrl ib_v2i vbp vbn  v2i

* oscillator and phase buffers
Xring   vdd vss en_ring vbp vbn band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7  ring
Xbuf0   vdd vss ph0 ph4 out0  phase_buffer
Xbuf1   vdd vss ph1 ph5 out1  phase_buffer
Xbuf2   vdd vss ph2 ph6 out2  phase_buffer
Xbuf3   vdd vss ph3 ph7 out3  phase_buffer
Xbuf4   vdd vss ph4 ph0 out4  phase_buffer
Xbuf5   vdd vss ph5 ph1 out5  phase_buffer
Xbuf6   vdd vss ph6 ph2 out6  phase_buffer
Xbuf7   vdd vss ph7 ph3 out7  phase_buffer

* prescaler load copies on buffers 1 to 7
Xdum1   vdd vss out1  clock_dummy
Xdum2   vdd vss out2  clock_dummy
Xdum3   vdd vss out3  clock_dummy
Xdum4   vdd vss out4  clock_dummy
Xdum5   vdd vss out5  clock_dummy
Xdum6   vdd vss out6  clock_dummy
Xdum7   vdd vss out7  clock_dummy

* feedback divider
Xpre    vdd vss out0 mc pclk  prescaler
Xprog   vdd vss pclk prog0 prog1 prog2 load fdiv  program_counter
Xswal   vdd vss pclk swal0 swal1 load mc  swallow_counter

* phase detector, pump and filter
Xpfd    vdd vss en_pump ref fdiv up upb dn dnb  pfd
Xpump   vdd vss en_pump ib_pump ib_amp up upb dn dnb pump0 pump1 pump2 vctrl  charge_pump
Xfilter vctrl vss  loop_filter
.ends
