# charge_pump: slow replica after a vctrl step

With 2.5 uA tails in the replica amplifier and a 1.8 pF replica capacitor, a 0.45 V step of the forced vctrl (0.9 to 1.35 V in 1 ns) at tt left the replica node 230 to 330 mV below vctrl from 60 to 100 ns after the step. Each input pair could move the sink gate only by its own tail current, and the replica node then charged at a few microamps into 1.8 pF, about 1.4 mV/ns. The tails were doubled to 5 uA and the capacitor cut to 0.58 pF (17 um by 17 um). The same step now settles to within 10 mV in about 50 ns at tt, ss and ff, with at most 63 mV of overshoot (ff) and no ringing. Steps this large only occur while vctrl is forced, since in lock vctrl moves by a few millivolts a reference cycle.
