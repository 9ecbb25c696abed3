* pfd_reset: PFD reset pulse and pulse widths near zero phase error
*------------------------------------------------------------------------------

.param offset = 0
.param period = 20n

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------

Vdd     vdd    0  {vdd}
Ven     en_src 0  {vdd}
Xbias   vdd 0 en_src ib_pump ib_amp ib_v2i ib_force vtap_lo vtap_mid vtap_hi  bias

* loads on the unused bias outputs
XMV2I   ib_v2i    ib_v2i    vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMFORCE ib_force  ib_force  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

*------------------------------------------------------------------------------
* Clocks and codes through two kit inverters
*------------------------------------------------------------------------------

* A positive offset delays fdiv, so up leads.
Vref    ref_src   0  pulse(0 {vdd} 2n          100p 100p {period/2-100p} {period})
Vfdiv   fdiv_src  0  pulse(0 {vdd} {2n+offset} 100p 100p {period/2-100p} {period})
Vpen    pen_src   0  {vdd}
Vcode   code_src  0  {vdd}

X1a  ref_src   0 0 vdd vdd ref_mid   sky130_fd_sc_hd__inv_2
X1b  ref_mid   0 0 vdd vdd ref       sky130_fd_sc_hd__inv_2
X2a  fdiv_src  0 0 vdd vdd fdiv_mid  sky130_fd_sc_hd__inv_2
X2b  fdiv_mid  0 0 vdd vdd fdiv      sky130_fd_sc_hd__inv_2
X3a  pen_src   0 0 vdd vdd pen_mid   sky130_fd_sc_hd__inv_2
X3b  pen_mid   0 0 vdd vdd pen       sky130_fd_sc_hd__inv_2
X4a  code_src  0 0 vdd vdd code_mid  sky130_fd_sc_hd__inv_2
X4b  code_mid  0 0 vdd vdd code      sky130_fd_sc_hd__inv_2

*------------------------------------------------------------------------------
* PFD into the pump and filter
*------------------------------------------------------------------------------

* pump at its largest code, the heaviest switch load
Xpfd    vdd 0 pen ref fdiv up upb dn dnb  pfd
Xpump   vdd 0 pen ib_pump ib_amp up upb dn dnb code code code vctrl  charge_pump
Xfilter vctrl 0  loop_filter

.ic v(vctrl)=0.9 v(xfilter.zero)=0.9
.options method=trap

.control
set num_threads=1
op
let half = 0.5*v(vdd)
set half_value = $&half

* equal phase
tran 1p 30n 20n 10p
linearize v(up) v(dn)
let up_high = v(up) gt $half_value
let dn_high = v(dn) gt $half_value
let reset = mean(up_high*dn_high)*length(up_high)
echo "reset_ps = $&reset"

* up leads by 20 ps
alterparam offset = 20p
reset
tran 1p 30n 20n 10p
linearize v(up) v(dn)
let up_width = mean(v(up) gt $half_value)*length(v(up))
let dn_width = mean(v(dn) gt $half_value)*length(v(dn))
echo "up_width_20_ps = $&up_width"
echo "dn_width_20_ps = $&dn_width"

* down leads by 20 ps
alterparam offset = -20p
reset
tran 1p 30n 20n 10p
linearize v(up) v(dn)
let up_width = mean(v(up) gt $half_value)*length(v(up))
let dn_width = mean(v(dn) gt $half_value)*length(v(dn))
echo "up_width_m20_ps = $&up_width"
echo "dn_width_m20_ps = $&dn_width"
.endc

.end
