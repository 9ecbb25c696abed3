# Pair hold lost against a running V-to-I

When the V-to-I follows the bias enable, as it does in the core, the ring is biased while its own en is low. At tt, band 0 and vctrl 1.35 V the 4 um hold pfet on p4 lost to the last stage's footer, p4 sat at 0.63 V, and the ring latched on release (ring_bands, no edges on p0). Pulling vbp and vbn off inside the ring cured the latch but slowed every start by 5 ns, because the mirror current then had to recharge 0.8 pF of stage gates. The stages now take their supply through rail switches (four 15 um pfets, four 8 um nfets) that open while en is low, so the gates stay biased and the hold only has to hold floating nodes.
