* tap_settle: vctrl forced to each tune tap through the real loop filter
*------------------------------------------------------------------------------

.options method=trap

*------------------------------------------------------------------------------
* Supplies and sources
*------------------------------------------------------------------------------

Vdd     vdd       0  {vdd}
Vbias   bias_src  0  {vdd}
Vforce  force_src 0  {vdd}
Vpump   pump_src  0  0
Vcode   code_src  0  0

* select: low from the operating point for 1 us, then mid, high and low for
* 3 us each
Vsel0   sel0_src  0  pwl(0 0  1u 0  1.0001u {vdd}  4u {vdd}  4.0001u 0)
Vsel1   sel1_src  0  pwl(0 0  4u 0  4.0001u {vdd}  7u {vdd}  7.0001u 0)

* reference and divider clocks, 50 MHz, divider 2 ns late
Vref    ref_src   0  pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
Vfdiv   fdiv_src  0  pulse(0 {vdd} 3n 100p 100p 9.9n 20n)

*------------------------------------------------------------------------------
* Controls and clocks through two kit inverters
*------------------------------------------------------------------------------

X1a  bias_src   0 0 vdd vdd bias_mid   sky130_fd_sc_hd__inv_2
X1b  bias_mid   0 0 vdd vdd en_bias    sky130_fd_sc_hd__inv_2
X2a  force_src  0 0 vdd vdd force_mid  sky130_fd_sc_hd__inv_2
X2b  force_mid  0 0 vdd vdd force      sky130_fd_sc_hd__inv_2
X3a  sel0_src   0 0 vdd vdd sel0_mid   sky130_fd_sc_hd__inv_2
X3b  sel0_mid   0 0 vdd vdd sel0       sky130_fd_sc_hd__inv_2
X4a  sel1_src   0 0 vdd vdd sel1_mid   sky130_fd_sc_hd__inv_2
X4b  sel1_mid   0 0 vdd vdd sel1       sky130_fd_sc_hd__inv_2
X5a  pump_src   0 0 vdd vdd pump_mid   sky130_fd_sc_hd__inv_2
X5b  pump_mid   0 0 vdd vdd en_pump    sky130_fd_sc_hd__inv_2
X6a  code_src   0 0 vdd vdd code_mid   sky130_fd_sc_hd__inv_2
X6b  code_mid   0 0 vdd vdd code       sky130_fd_sc_hd__inv_2
X7a  ref_src    0 0 vdd vdd ref_mid    sky130_fd_sc_hd__inv_2
X7b  ref_mid    0 0 vdd vdd ref        sky130_fd_sc_hd__inv_2
X8a  fdiv_src   0 0 vdd vdd fdiv_mid   sky130_fd_sc_hd__inv_2
X8b  fdiv_mid   0 0 vdd vdd fdiv       sky130_fd_sc_hd__inv_2

*------------------------------------------------------------------------------
* Bias, tap buffer, pump and filter
*------------------------------------------------------------------------------

Xbias   vdd 0 en_bias ib_pump ib_amp ib_v2i ib_force vtap_lo vtap_mid vtap_hi  bias
Xforce  vdd 0 force sel0 sel1 ib_force vtap_lo vtap_mid vtap_hi vctrl  tune_force
Xpfd    vdd 0 en_pump ref fdiv up upb dn dnb  pfd
Xpump   vdd 0 en_pump ib_pump ib_amp up upb dn dnb code code code vctrl  charge_pump
Xfilter vctrl 0  loop_filter

* V-to-I reference input
XMV2I   ib_v2i  ib_v2i  vdd  vdd  sky130_fd_pr__pfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

.control
set num_threads=1
tran 0.2n 10u 0 10n

* Each figure is the mean over the 10 ns before its time, half a reference
* cycle, to average out the PFD and pump kickback. Vector arithmetic stands
* in for meas, so that only the judged names are printed.
let near_end_0 = (time gt 0.98u) and (time lt 0.99u)
let near_end_1 = (time gt 3.98u) and (time lt 3.99u)
let near_end_2 = (time gt 6.98u) and (time lt 6.99u)
let near_end_3 = (time gt 9.98u) and (time lt 9.99u)

* taps at the end of the run
let vtap_lo_v = mean(v(vtap_lo)*near_end_3)/mean(near_end_3)
let vtap_mid_v = mean(v(vtap_mid)*near_end_3)/mean(near_end_3)
let vtap_hi_v = mean(v(vtap_hi)*near_end_3)/mean(near_end_3)
echo "vtap_lo_v = $&vtap_lo_v"
echo "vtap_mid_v = $&vtap_mid_v"
echo "vtap_hi_v = $&vtap_hi_v"

* end of each window against its tap
let end_0 = mean(v(vctrl)*near_end_0)/mean(near_end_0)
let end_1 = mean(v(vctrl)*near_end_1)/mean(near_end_1)
let end_2 = mean(v(vctrl)*near_end_2)/mean(near_end_2)
let end_3 = mean(v(vctrl)*near_end_3)/mean(near_end_3)
let error_0 = 1e3*abs(end_0 - mean(v(vtap_lo)*near_end_0)/mean(near_end_0))
let error_1 = 1e3*abs(end_1 - mean(v(vtap_mid)*near_end_1)/mean(near_end_1))
let error_2 = 1e3*abs(end_2 - mean(v(vtap_hi)*near_end_2)/mean(near_end_2))
let error_3 = 1e3*abs(end_3 - mean(v(vtap_lo)*near_end_3)/mean(near_end_3))
echo "tap_error_mv = $&error_0"
echo "tap_error_mv = $&error_1"
echo "tap_error_mv = $&error_2"
echo "tap_error_mv = $&error_3"

* settling: last sample outside 1 % of the step around the window's end value
let outside_1 = (abs(v(vctrl) - end_1) gt 0.01*abs(end_1 - end_0)) and (time gt 1u) and (time lt 3.99u)
let outside_2 = (abs(v(vctrl) - end_2) gt 0.01*abs(end_2 - end_1)) and (time gt 4u) and (time lt 6.99u)
let outside_3 = (abs(v(vctrl) - end_3) gt 0.01*abs(end_3 - end_2)) and (time gt 7u) and (time lt 9.99u)
let settle_1 = 1e6*(vecmax(outside_1*time) - 1u)
let settle_2 = 1e6*(vecmax(outside_2*time) - 4u)
let settle_3 = 1e6*(vecmax(outside_3*time) - 7u)
echo "settle_us = $&settle_1"
echo "settle_us = $&settle_2"
echo "settle_us = $&settle_3"
.endc

.end
