# Band step at ss at its limit

With the held bank plates and the ring currents 7 % lower, ring_bands at ss
read band steps of 1.106 to 1.150 against the 1.15 of band_step (run
through signoff on the candidate netlists). The larger steps lie between
bands 5, 6 and 7 and across the change from the lower to the upper set. At
ss the seven steps must span 2.46 from band 0 to band 7 at the mid tap, so
even equal steps within each binary pair leave no margin.

Every bank capacitor was made about 12 % smaller against the node's fixed
load (CH0 2.0, CH1 2.98, C2 4.45, CL0 2.63 and CL1 3.92 um square). The
steps at ss then read 1.099 to 1.131, and band 0 at the low tap rose from
376 to 401 MHz at tt, well inside its 588 MHz limit.
