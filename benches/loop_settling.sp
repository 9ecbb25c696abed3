* loop_settling: closed loop with a behavioural oscillator and divider
*------------------------------------------------------------------------------

.param pump0    = 0
.param pump1    = 0
.param pump2    = 0
.param ndiv     = 16
.param vstart   = 0.9
.param tref     = 20n
.param tdelay   = 20n
.param tenable  = 3n
.param tdivider = 1n
.param tedge    = 100p
.param tstop    = 2u
.param tmax     = 25p

*------------------------------------------------------------------------------
* Stimulus
*------------------------------------------------------------------------------

* supplies
Vdd     vdd     0  {vdd}
Vdrive  vdrive  0  {vdd}

* codes and enables
Vhigh   high_src  0  {vdd}
Vlow    low_src   0  0
Vpump0  pump0_src 0  {pump0*vdd}
Vpump1  pump1_src 0  {pump1*vdd}
Vpump2  pump2_src 0  {pump2*vdd}
Vpen    pen_src   0  pwl(0 0 {tenable} 0 {tenable+100p} {vdd})
Vref    ref_src   0  pulse(0 {vdd} {tdelay} 100p 100p {tref/2-100p} {tref})

* two kit inverters for each
Xhigh1  high_src  0 0 vdrive vdrive high_mid  sky130_fd_sc_hd__inv_1
Xhigh2  high_mid  0 0 vdrive vdrive high      sky130_fd_sc_hd__inv_1
Xlow1   low_src   0 0 vdrive vdrive low_mid   sky130_fd_sc_hd__inv_1
Xlow2   low_mid   0 0 vdrive vdrive low       sky130_fd_sc_hd__inv_1
Xp01    pump0_src 0 0 vdrive vdrive pump0_mid sky130_fd_sc_hd__inv_1
Xp02    pump0_mid 0 0 vdrive vdrive code0     sky130_fd_sc_hd__inv_1
Xp11    pump1_src 0 0 vdrive vdrive pump1_mid sky130_fd_sc_hd__inv_1
Xp12    pump1_mid 0 0 vdrive vdrive code1     sky130_fd_sc_hd__inv_1
Xp21    pump2_src 0 0 vdrive vdrive pump2_mid sky130_fd_sc_hd__inv_1
Xp22    pump2_mid 0 0 vdrive vdrive code2     sky130_fd_sc_hd__inv_1
Xpen1   pen_src   0 0 vdrive vdrive pen_mid   sky130_fd_sc_hd__inv_1
Xpen2   pen_mid   0 0 vdrive vdrive en_pump   sky130_fd_sc_hd__inv_1
Xref1   ref_src   0 0 vdrive vdrive ref_mid   sky130_fd_sc_hd__inv_2
Xref2   ref_mid   0 0 vdrive vdrive ref       sky130_fd_sc_hd__inv_2

*------------------------------------------------------------------------------
* Transistor blocks
*------------------------------------------------------------------------------

* bias and tuning, force off
Xbias   vdd 0 high ib_pump ib_amp ib_v2i ib_force vtap_lo vtap_mid vtap_hi  bias
Xforce  vdd 0 low low low ib_force vtap_lo vtap_mid vtap_hi vctrl  tune_force

* The V-to-I is placed as the load that vctrl drives in the core, and its
* gate outputs are left on their own diodes.
Xv2i    vdd 0 high vctrl ib_v2i vbp vbn  v2i

* phase detector, pump and filter
Xpfd    vdd 0 en_pump ref fdiv up upb dn dnb  pfd
Xpump   vdd 0 en_pump ib_pump ib_amp up upb dn dnb code0 code1 code2 vctrl  charge_pump
Xfilter vctrl 0  loop_filter

*------------------------------------------------------------------------------
* Behavioural oscillator and divider
*------------------------------------------------------------------------------

* The oscillator integrates its frequency in double precision and queues each
* edge as a breakpoint, so its edges carry no time-step jitter. vctrl enters
* as an analog input, with no adc_bridge.
aosc    vctrl  vco  oscillator
.model oscillator d_osc(cntl_array=[0.45 1.35] freq_array=[600e6 1000e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)  $ mark oscillator

adiv    vco  fdiv_d  divider
.model divider d_fdiv(div_factor={ndiv} high_cycles={floor(ndiv/2)} i_count=0 rise_delay={tdivider} fall_delay={tdivider})

aout    [vco fdiv_d]  [out0 fdiv]  bridge
.model bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={tedge} t_fall={tedge})

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------

.ic v(vctrl)={vstart} v(xfilter.mid)={vstart} v(xfilter.zero)={vstart}
.options klu method=trap
.tran 1p {tstop} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop_settling.txt v(ref) v(fdiv) v(out0) v(vctrl) v(xfilter.mid) v(xfilter.zero) v(up) v(dn)
.endc
