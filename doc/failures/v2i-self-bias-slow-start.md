# Slow start of the self-biased fixed share

With the fixed share self-biased and fed only by a 1 uA trickle from the
bias, ring_start at ss gave start_ok = 0. From rest the ring ran near
124 MHz from 100 to 180 ns and reached 502 MHz only at 380 ns, so at the
end of the 0.4 us run it read 496.1 MHz against the 504.1 MHz reference
(1.6 %, over the 1 % that the bench allows). A probe run of the same deck
at ss showed the bias settled by about 100 ns while vg of the V-to-I rose
from 0.21 V at 100 ns to its final 1.258 V only at 350 ns. The trickle has
to charge the follower's gate (91.2/2 um) before the loop's own gain takes
over.

A start-up was added. While vg is low a weak pfet holds the node kick high,
and an nfet on kick pulls the fixed-share mirror's gate line down, so the
mirror lifts vg. Once vg is up, a 0.42/2 um nfet on vg pulls kick low and
the start-up device is off. In the same probe run vg reached 1.261 V at
125 ns and held the same final value as before, 1.258 V.
