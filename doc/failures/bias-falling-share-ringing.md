# bias: falling share rang without source degeneration

With the VGS device (30/2 um, three fingers) biased from the beta multiplier
and its source on vss, an enable transient of the bias alone at ss, res and
cap high, -40 C, 1.71 V read ib_pump 2.07, 2.27, 2.12 and 2.24 uA at 0.5,
0.6, 0.7 and 0.8 us, and still 2.18 and 2.19 uA at 2.9 and 3.0 us, against
2.16 uA at the operating point. A hand estimate puts the unity gain of the
loop through gate_ctat, the follower and ref_ctat near 13 MHz, set by the
VGS device's transconductance on the follower's gate alone, and its second
pole near 12 MHz, set by the VGS device's 60 um2 gate on ref_ctat.

Three segments under the VGS device's source lower its transconductance by
about half. The same run then settled within 1 % of the final ib_pump in
0.35 us without ringing. The segments add a copy of the rising share to the
falling one, which the beta multiplier's degeneration (eight segments,
K = 9) and the 25-segment string absorb.
