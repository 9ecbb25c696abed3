# Loop still pulling in at ss after 1.8 us

In the CI run of the loop bench at ss (band 7, pump code 1, N = 16), the phase
error went from -2 ns to -314 ps within 0.9 us of the pump being enabled, and
then crept from -314 ps to -215 ps over the next 0.9 us. The run ended unlocked
at -138 ppm. At tt the same bench settled within 50 ps in 0.75 us. Both runs
also show a hold of about 0.25 us after en_pump rises during which vctrl does
not move although the PFD is already firing, so the pump's own start-up delays
acquisition.

The slow tail, about 2.4 us against an R1 C1 of about 1 us at ss, is not
explained yet. The two suspects are the pump's replica amplifier and dump
follower, which start from their disabled state with en_pump, and a static
phase offset that drifts with them. Not fixed yet: the next step is a pump
bench that enables the pump into the filter at ss and measures how long its
currents take to settle, and a longer loop run at ss.

The pump now stays biased while disabled. In the loop bench's settling run
at ss (signoff sim loop --corner ss, 2026-12-21, pump code 3) the phase error stayed within
50 ps from 0.66 us on and the run passed the lock test over 2.0 to 2.4 us.
The whole loop on transistors at ss is recorded in the closed-loop runs
document, section 5.
