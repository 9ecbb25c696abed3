* loop_behavioural: alfa-lanes loop on behavioural blocks, N = 16, tt figures
*------------------------------------------------------------------------------

* Fallback for the settling run: XSPICE oscillator, divider and phase
* detector, an ideal pump and the filter's nominal values. Nothing here is a
* transistor, so no figure of this deck may stand for the transistor loop.

.param icp    = 14u
.param kvco   = 330e6
.param fmid   = 800e6
.param vmid   = 0.9
.param ndiv   = 16
.param tref   = 20n
.param tdelay = 2n

* reference
Vref   refa  0  pulse(0 1.8 {tdelay} 100p 100p {tref/2-100p} {tref})
aref   [refa] [refd]  to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9)

* oscillator and divider
avco   vctrl vcod  oscillator
.model oscillator d_osc(cntl_array=[0 1.8] freq_array=[{fmid-kvco*vmid} {fmid+kvco*(1.8-vmid)}]
+                       duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
adiv   vcod fdivd  divider
.model divider d_fdiv(div_factor={ndiv} high_cycles={ndiv/2} i_count=0 rise_delay=1e-12 fall_delay=1e-12)

* phase detector, 200 ps reset
aup    one refd  zero reset upd upbd  flop
adn    one fdivd zero reset dnd dnbd  flop
.model flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p)
areset [upd dnd] reset  reset_gate
.model reset_gate d_and(rise_delay=200p fall_delay=50p)
aone   one   tie_high
.model tie_high d_pullup(load=1e-15)
azero  zero  tie_low
.model tie_low d_pulldown(load=1e-15)
aout   [vcod fdivd upd dnd refd] [out0 fdiv up dn ref]  to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)

* pump and filter
Gpump  0  vctrl  cur='{icp}*(v(up)-v(dn))/1.8'
R1     vctrl vz  23k
C1     vz    0   28p
C2     vctrl 0   1.7p

.ic v(vctrl)={vmid} v(vz)={vmid}
.tran 10p 4u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop_behavioural.txt v(ref) v(fdiv) v(out0) v(vctrl)
.endc
.end
