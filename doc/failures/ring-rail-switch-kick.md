# Slow ring start from the rail switches' kick

With the bias and V-to-I settled and the ring then enabled, the ring takes
about 35 cycles to come within 0.1 % of its final frequency (hand runs of
band 7 at 0.45 V: 50 ns at ss, 34 ns at tt). While en is low the rail
switches are open and rail_p floats down to about 1.49 V. At enable it
rises to vdd, and the Cgs of the long headers (about 3.5 pF on vbp) kicks
vbp up by 0.13 V, which the 12/0.7 vbp diode then recovers with a time
constant near 10 ns at ss. rail_n kicks vbn the other way.

Two fixes were tried in hand runs at ss. A 1 um pfet that held rail_p at
vdd while en was low reached only 1.46 V, because the last stage then
drives p0 against its hold. Enable switches in series with each stage's
pfet and nfet, with the rails always on, removed the kick (settled within
about 12 cycles) but cut the band-7 span at ss from 1.45 to 1.21, since the
series switch limits the edge at high current. Neither was kept.

ring_bands read the first band of each run only 40 of its periods after
enable, since a first version reading after 30 ns failed at ss ("the periods
still move by 0.64 %").

The rail switches were then removed. The stages run from vdd and vss, and a
held p0 and p7 stop the ring while en is low. In hand runs through signoff
with the settled bias, the period came within 0.1 % of its final value 5
cycles after enable at tt (band 5, 0.95 V) and 17 cycles after at ff
(band 4, 0.9 V). ring_bands now reads its first band 20 periods after
enable.
