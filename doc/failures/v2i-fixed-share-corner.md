# Band span moved with the resistor corner

The first V-to-I took its fixed share from four copies of ib_v2i, a PTAT
current over a res_high_po resistor. Operating points of the V-to-I alone
(bias, V-to-I and ring, ring disabled, vctrl stepped from 0.3 to 1.5 V) gave
a fixed share of 73.8, 75.5 and 72.5 uA at tt, ss and ff, while the tuning
current over the window (vctrl over a res_high_po resistor) fell to 0.79 of
its tt value at ss and rose to 1.25 at ff. The current ratio across the
window was 2.51, 2.15 and 2.95, which is why ring_bands read spans of 1.91,
1.58 and 2.38. The res_high_po corner and its temperature coefficient happen
to follow absolute temperature, so the PTAT share was flat while the tuning
current was not.

The fixed share is now the Vgs of a standard-Vt diode across a res_high_po
resistor, through an lvt follower whose own Vgs a matched diode cancels. It
scales with the resistor corner as the tuning current does. In the same
operating-point runs the current rises across the window by 0.67 of its
value at 0.45 V at tt, ss and ff alike.
