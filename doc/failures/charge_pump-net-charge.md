# charge_pump: net charge with reference and fdiv in phase

With the code table moved to Icp = (2 + code) x Iu, hand runs of the pump_wake deck at tt (20 ps step) read a net charge a reference cycle of -0.72 fC at code 0 and vctrl = 1.35 V, a static offset near 180 ps at 4 uA, and +0.90 fC at code 7 and 0.45 V. The DC mismatch of the same pump was 0.32 %, so it did not predict either figure. Three causes were separated by hand runs at tt.

- The dump followers sat 16 mV above vctrl at 0.45 V and 32 mV below it at 1.35 V. Each pulse moved the switched source and sink nodes by that much, and their charge landed on vctrl. With the dump held exactly at vctrl in a diagnostic run, code 0 fell to between -0.22 and +0.21 fC.
- upb and dnb lagged up and dn by 44 ps in the PFD, so the up switches broke before they made and the down switches made before they broke. With the dump held ideal, code 7 still read +0.43 to +1.16 fC, and aligning the PFD outputs took about half of that away.
- Single nfet and pfet switches conduct only near the top of their gate swing at one end of the window. Transmission gates driven straight from the PFD still broke at mid-range, and the up and down windows then differed by about 30 ps at 19 uA (ss, 0.9 V).

The dump followers were replaced by a two-stage buffer with complementary input pairs, whose offset is below 0.3 mV over 0.45 to 1.35 V at tt, ss, ff and at both crossings. Its first version lost gain at 1.35 V when hot (2.4 mV at ss and 11 mV at ff, 125 C, 1.71 V) because its folding nodes sat 0.85 V below vdd, and with 0.2 pF of compensation it rang after a tap step, still 4 mV off 200 ns after a 0.3 V step at ss. The cascode biases were moved and the compensation raised to 0.8 pF. The PFD's complement path was resized (the note on the PFD's output skew gives the figures). The switches are now small transmission gates, each gate driven by its own inverter in the pump.

The pump_wake bench now reads net_charge_fc of 0.026 fC at tt, 0.045 fC at ss and 0.023 fC at ff, against 0.1 fC, which at the lowest code is a static offset of 7, 10 and 6 ps. Run through signoff at the crossings, it reads 0.069 fC at ff, 125 C, 1.71 V, and 0.144 fC at ss, -40 C, where the worst case is code 7 at 0.9 V. There the down current reaches its plateau about 50 ps after the up current. The offset is about 8 ps at the 17 uA of code 7, but the figure misses the row's 0.1 fC. This case is not fixed.
