# pfd: reset pulse too wide

The first PFD put two inverters between the reset gate and the flip-flops, as the delay against the dead zone, and gave the reset gate a 1 um pull-up. Into the charge pump and loop filter at tt, reset_ps came out at 310 ps against the 150 to 300 ps row, and at 409 ps at ss. The reset loop already holds six gate delays (reset gate, flip-flop precharge and evaluate nodes, pass gate, output inverter and the detecting NAND), so the extra pair of inverters overshot. The two inverters were removed and the reset gate's pull-up widened to 3 um, which now sets the pulse on its own. reset_ps is 217 ps at tt, 283 ps at ss and 170 ps at ff, and pulses of +20 and -20 ps offset still differ in width by about 20 ps, so the dead zone stays closed.
