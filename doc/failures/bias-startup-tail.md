# bias: slow start-up tail

The first beta multiplier used mirror units of 5 um by 4 um and a start-up device of 1 um by 1 um. With en rising from rest at tt, ib_pump overshot to 8 uA, four times its final value, and took 1.2 us to come within 1 % of 2 uA, which leaves nothing of the 1 us that the ring_settle row allows for bias, fixed share and ring together. The thirty mirror gates put about 5 pF on vbn, and the 2 uA core discharges the overshoot slowly. The units were cut to 2.5 um by 2 um (a quarter of the gate area at the same W/L) and the start-up device to 0.42 um by 1 um. ib_pump now settles to 1 % in 0.30 to 0.37 us at tt, ss, ff, ss_cold and ff_hot_low.
