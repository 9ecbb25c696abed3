# Ring frequency creeps after release, so the transistor cycles start out of lock

The transistor cycles of the loop bench release the ring 1 ns into the run
and place the reference at the first fdiv edge after 50 ns. The ring has
not reached a steady frequency by then. On the first-cut ring, in a hand
run at tt (band 6, vctrl held at 0.8327 V by the loop filter, 6.25 ps step),
the fdiv period was 19996.4 ps just after release and 19983.8 ps 120 ns
later, a creep of about 630 ppm that slows as it goes and has not ended
after 150 ns. On the re-centred ring the loop bench's transistor run read
a frequency error of 538 ppm at tt and 171 ppm at ff over reference edges
0 to 4, and the 50 ps phase step grew instead of shrinking (from -87 to
-187 ps at tt), because the ring ran away from the reference faster than
the pump pulled it back.

The cause is the MIM plates of the bank capacitors whose switches are off.
Such a plate is held only by its off switch, so its level is set by how far
it swings below ground, where the switch conducts. In the held state the
plates of the nodes that sit high (p4 to p7) settle near 0 V. Once the ring
runs they swing down to -0.42 V, conduct, and climb by about 30 mV over
40 ns while the frequency creeps (first-cut ring, tt). The plates of p0 to
p3 start near their running level (0.58 V mean, -0.19 V at the bottom) and
hardly move. The re-centred ring's bank has the same floating plates. The
same creep follows every band change in operation, where it is harmless
because the loop tracks it, but it rules out a short transistor run started
in lock.

A hand run of the first-cut ring with each plate pulled to vdd by a weak
pfet (0.42/4 um, gated by the switch control) removed the creep: after
20 ns the period stayed within 0.1 ps. That change is not a fix, because
the plates then swing above vdd, the pfets' junctions clamp them and the
band runs 9 % slower. The ring's bank needs its off plates held at a
defined level inside the rails.

The fix ties each open plate to its own node through a weak pfet
(0.42/0.15 um) gated by the same decoder line as the capacitor's switch.
The plate then follows the node between about 0.16 and 1.78 V and never
forward-biases a junction. In a hand run through signoff at tt, with the
V-to-I as it was before its branches were doubled (band 5, vctrl held at
0.95 V, ring enabled 1 ns into the run from the settled bias, 6.25 ps step),
the period was 1239.93 ps at 20 ns and 1239.85 ps from 40 ns
to 200 ns, a creep of 9.5 ppm over 40 to 200 ns. At ff (band 4, 0.9 V) it
was 1072.52 ps from 40 ns on, a creep of -6.1 ppm.

On that ring the loop bench at tt (signoff sim loop --corner tt, 2026-12-21) read the free
ring 31 ppm slow against 800 MHz before the pump was enabled, and the
transistor run locked over reference edges 0 to 4 at 7 ppm. The 50 ps step
shrank to 36 ps within five cycles with vctrl moving down, so this failure
no longer stops the bench at tt. At ss a different effect remains (failure
note "Ring runs faster once the pump runs, so the ss transistor cycles
start out of lock").
