# bias: falling share on a regular pfet mirror

The first falling share was a VGS/R loop of its own. An nfet of 10/2 um had
its gate on the top of a 30-segment res_high_po string, an nfet follower put
its drain voltage back onto that string, and a pfet_01v8 mirror of 10/2 um
closed the loop, with a start-up device that pulled the mirror's gate line to
vss. Operating points of the bias alone with diode loads at tt, 1.8 V read
Iu = 22.3 to 24.0 uA from -40 to 125 C instead of about 2.4 uA, with the
start-up node held at 1.8 V. With the start-up device returned to the string
top and a wider sense device, Iu came right at 27 and 125 C, but at -40 C the
mirror's gate line sat at 0.599 V, 2 mV above the follower's source.

A pfet_01v8 of 10/2 um needs a VSG of 1.2 V at 1.5 uA and -40 C (1.09 V at
27 C), and the string top sits near 0.6 V, so 1.8 V leaves the follower no
drain voltage. The pfet_01v8_lvt needs 0.68 V there (0.76 V at ss). The
falling share now uses lvt devices for its mirror and follower.
