# Ring and V-to-I power over the 3 mW budget

ring_bands at tt reads 3.575 mW for the ring and V-to-I at the lock point
(band 5, 0.86 V, 800 MHz), against a budget of about 3 mW. The V-to-I takes
about 0.6 mW of it. The rest is the ring's node charge: each node carries
about 135 fF at the lock band, made up of the 9/11 um buffer input that
phase matching needs, the 20/12 um switches that the span at ss needs, and
the band capacitors. A mirror ratio of 8 in place of 6 would save about
0.14 mW in the V-to-I at the cost of a slower vbp and start. Not fixed.
