# Ring latched in its even-loop state at start-up

At tt, band 7 and vctrl 0.9 V the ring_bands setup gave one edge on p0 and then held p0 and p4 both near 0 V, the even-loop latch of the eight inverters. The pair hold let go as soon as en rose, while vbn was already up and vbp was still near vdd, so only the pull-downs ran and every node fell together. The cross-coupled inverters, at a quarter of a stage, could not pull the pairs apart again. The hold now lets go only once vbp has come down (a small pfet on vbp charges the release node), and the latches are starved from the same gates at about a third of a stage.
