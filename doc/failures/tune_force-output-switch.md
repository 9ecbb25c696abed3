# tune_force: output switch closes poorly at mid-rail

With standard-threshold devices in the transmission gate onto vctrl, the low to mid step at ss, -40 C and 1.71 V took 1.31 us to settle to 1 %, against 0.5 us. At 0.85 V neither device of the gate had much overdrive, so the buffer output sat 0.2 V above vctrl while it drove R1, and the sense gate left the feedback input nearly floating. Both gates now use nfet_01v8_lvt and pfet_01v8_lvt devices, and the same step settles in 0.08 us.
