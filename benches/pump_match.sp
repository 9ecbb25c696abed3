* pump_match: charge pump up and down currents over vctrl and code
*------------------------------------------------------------------------------

.param bit0 = 0
.param bit1 = 0
.param bit2 = 0
.param upon = 1
.param dnon = 0
.param enon = 1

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
* Controls through two kit inverters
*------------------------------------------------------------------------------

Vc0     c0_src   0  {bit0*vdd}
Vc1     c1_src   0  {bit1*vdd}
Vc2     c2_src   0  {bit2*vdd}
Vup     up_src   0  {upon*vdd}
Vupb    upb_src  0  {(1-upon)*vdd}
Vdn     dn_src   0  {dnon*vdd}
Vdnb    dnb_src  0  {(1-dnon)*vdd}
Vpen    pen_src  0  {enon*vdd}

X1a  c0_src   0 0 vdd vdd c0_mid   sky130_fd_sc_hd__inv_2
X1b  c0_mid   0 0 vdd vdd c0       sky130_fd_sc_hd__inv_2
X2a  c1_src   0 0 vdd vdd c1_mid   sky130_fd_sc_hd__inv_2
X2b  c1_mid   0 0 vdd vdd c1       sky130_fd_sc_hd__inv_2
X3a  c2_src   0 0 vdd vdd c2_mid   sky130_fd_sc_hd__inv_2
X3b  c2_mid   0 0 vdd vdd c2       sky130_fd_sc_hd__inv_2
X4a  up_src   0 0 vdd vdd up_mid   sky130_fd_sc_hd__inv_2
X4b  up_mid   0 0 vdd vdd up       sky130_fd_sc_hd__inv_2
X5a  upb_src  0 0 vdd vdd upb_mid  sky130_fd_sc_hd__inv_2
X5b  upb_mid  0 0 vdd vdd upb      sky130_fd_sc_hd__inv_2
X6a  dn_src   0 0 vdd vdd dn_mid   sky130_fd_sc_hd__inv_2
X6b  dn_mid   0 0 vdd vdd dn       sky130_fd_sc_hd__inv_2
X7a  dnb_src  0 0 vdd vdd dnb_mid  sky130_fd_sc_hd__inv_2
X7b  dnb_mid  0 0 vdd vdd dnb      sky130_fd_sc_hd__inv_2
X8a  pen_src  0 0 vdd vdd pen_mid  sky130_fd_sc_hd__inv_2
X8b  pen_mid  0 0 vdd vdd pen      sky130_fd_sc_hd__inv_2

*------------------------------------------------------------------------------
* Pump with vctrl forced
*------------------------------------------------------------------------------

Xpump   vdd 0 pen ib_pump ib_amp up upb dn dnb c0 c1 c2 vctrl  charge_pump
Vctrl   vctrl  0  0.9

.control
set num_threads=1

* up and down currents, every code
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code/4)
  let b1 = floor(($code - 4*b2)/2)
  let b0 = $code - 4*b2 - 2*b1
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2

  alterparam upon = 1
  alterparam dnon = 0
  reset
  dc Vctrl 0.45 1.35 0.225
  let iup = i(vctrl)*1e6
  set iup_list = ( $&iup )

  alterparam upon = 0
  alterparam dnon = 1
  reset
  dc Vctrl 0.45 1.35 0.225
  let idn = -i(vctrl)*1e6

  let k = 0
  foreach up_value $iup_list
    let down_value = idn[k]
    let mismatch = 100*abs($up_value - down_value)/(($up_value + down_value)/2)
    echo "icp_up_ua = $up_value"
    echo "icp_dn_ua = $&down_value"
    echo "mismatch_pct = $&mismatch"
    let k = k + 1
  end
end

* leakage with the pump disabled
* The PFD holds up and dn low while en is low, so the leakage is that of the
* off switches with the currents running into the dump.
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam enon = 0
alterparam upon = 0
alterparam dnon = 0
reset
dc Vctrl 0.45 1.35 0.225
let leak = 1e9*vecmax(abs(i(vctrl)))
echo "leak_na = $&leak"
.endc

.end
