# tune_force: offset at ff, 125 C, low tap

At ff, 125 C and 1.71 V the buffer left vctrl 14 mV above the low tap, beyond the 10 mV of the tap_hold row. The output pfet was a low-threshold device, whose 0.39 V gate drive held the first-stage output at 1.32 V and pushed the right-hand pfet cascode into triode. The output pfet is now a standard-threshold device, the folding sources are wider and longer, and the cascode bias devices are smaller. Over inputs from 0.45 to 1.35 V the offset is now below 0.6 mV at tt, ss, ff, ss with -40 C and ff with 125 C and 1.71 V.
