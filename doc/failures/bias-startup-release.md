# bias: start-up not released at the lower core current

The beta multiplier now carries only the rising share, 0.53 to 1.21 uA
against about 2 uA before, while its start-up pull-up (0.42/8 um pfet) gives
up to about 2 uA at ff and 1.89 V. With six segments, K = 8 and the
sense device at two units, the start-up node read 0.50 V at tt, -40 C, so
the start-up device still conducted into the core. With the sense at four
units, K = 9 and eight segments it read 0.27 V at ff devices, res and cap
high, -40 C, 1.89 V. The pull-up is now 0.42/16 um and the sense stays at
four units, and the node reads at most 0.022 V at every operating point of
tt, ss, ff and the two crossings of devices and passives.
