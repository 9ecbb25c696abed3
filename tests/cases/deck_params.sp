* deck_params: parameter and mark edits
*------------------------------------------------------------------------------

.param ndiv   = 16
.param icp=14u kvco = 330e6
.PARAM Fmid   = 800e6
.param tref   = 20n        $ reference period
.param tdelay = {tref/10}  ; first edge
.param vlow   = 0.3
+      vmid   = 0.9
+      vhigh  = 1.5
* .param ghost = 1

Vref   ref  0  pulse(0 1.8 {tdelay} 100p 100p {tref/2-100p} {tref})
Rload  ref  0  10k

.tran 10p 4u               $ mark stop
.control
set num_threads=1
let ghost = 2
run
.endc
.end
