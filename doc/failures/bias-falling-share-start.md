# bias: falling share with its own start-up

With the VGS/R loop on lvt mirrors, three start-up circuits were tried in
enable transients of the bias alone (diode loads, every node at 0, en rising
at 2 ns).

| Start-up | Printed | Corner |
|---|---|---|
| nfet from the mirror's gate line to the string top | start-up held on until 0.30 us, ib_pump 1.49 uA at 0.1 us against 1.96 uA final | ff devices, res and cap high, -40 C, 1.89 V |
| nfet follower from vdd into the follower's gate | that gate reached only 1.0 V, start-up on until 0.25 us | ss, res and cap high, -40 C, 1.71 V |
| pfet injector into the follower's gate, driven through an inverter | the start-up fired again at 0.15 us, and ib_pump was still 2.8 % low at 0.3 us | ss, res and cap high, -40 C, 1.71 V |

The loop's high-impedance node carries only the follower's gate, while the
second node carries the large gates of the VGS device and of the sense
device, so the loop rang after each kick and every dip below the sense
threshold armed the start-up again. The loop was removed. A copy of the beta
multiplier's current now biases the VGS device, so the falling share has no
zero-current state of its own and starts with the beta multiplier.
