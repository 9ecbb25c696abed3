# clock_dummy loaded its buffer more than the prescaler

The first clock_dummy held every clock device with its channel formed (pfets
with source and drain on vdd, nfets on vss). Against buffer 0 driving the
prescaler, buffer 1 driving the dummy was 0.60 ps late on the rising edge and
0.31 ps late on the falling edge at tt with a 1.54 GHz clock.

In the prescaler the input-stage clock pfets sit behind a data pfet, and the
output-stage clock nfets behind an nfet driven by the dynamic node, so their
channels form only part of the time. Two of the three input-stage pfets and one
of the three output-stage nfets were moved to the opposite rail, where they
keep their overlap and junction charge but form no channel. Buffer 1 now
follows buffer 0 within 0.12 ps on either edge at tt, ss and ff, at 0.8 and
1.54 GHz.
