# charge_pump: net charge with reference and fdiv in phase

With the code table moved to Icp = (2 + code) x Iu, hand runs of the pump_wake deck at tt (20 ps step) read a net charge a reference cycle of -0.72 fC at code 0 and vctrl = 1.35 V, a static offset near 180 ps at 4 uA, and +0.90 fC at code 7 and 0.45 V. The DC mismatch of the same pump was 0.32 %, so it did not predict either figure. Three causes were separated by hand runs at tt.

- The dump followers sat 16 mV above vctrl at 0.45 V and 32 mV below it at 1.35 V. Each pulse moved the switched source and sink nodes by that much, and their charge landed on vctrl. With the dump held exactly at vctrl in a diagnostic run, code 0 fell to between -0.22 and +0.21 fC.
- upb and dnb lagged up and dn by 44 ps in the PFD, so the up switches broke before they made and the down switches made before they broke. With the dump held ideal, code 7 still read +0.43 to +1.16 fC, and aligning the PFD outputs took about half of that away.
- Single nfet and pfet switches conduct only near the top of their gate swing at one end of the window. Transmission gates driven straight from the PFD still broke at mid-range, and the up and down windows then differed by about 30 ps at 19 uA (ss, 0.9 V).

The dump followers were replaced by a two-stage buffer with complementary input pairs, whose offset is below 0.3 mV over 0.45 to 1.35 V at tt, ss, ff and at both crossings. Its first version lost gain at 1.35 V when hot (2.4 mV at ss and 11 mV at ff, 125 C, 1.71 V) because its folding nodes sat 0.85 V below vdd, and with 0.2 pF of compensation it rang after a tap step, still 4 mV off 200 ns after a 0.3 V step at ss. The cascode biases were moved and the compensation raised to 0.8 pF. The PFD's complement path was resized (the note on the PFD's output skew gives the figures). The switches are now small transmission gates, each gate driven by its own inverter in the pump.

The pump_wake bench then read net_charge_fc of 0.026 fC at tt, 0.045 fC at ss and 0.023 fC at ff, against 0.1 fC, which at the lowest code is a static offset of 7, 10 and 6 ps.

## Rerun with wnflag

The bench was run again through signoff after `wnflag=1` entered the header, at the three corners of the specification and at the four crossings. The figures did not move at tt, ss or ff. The next table gives the worst case at each corner (code, vctrl) with the current of the lowest code.

| Corner | net_charge_fc | Worst case | icp_low_ua | offset_ps |
|---|---|---|---|---|
| tt | 0.026 | 0, 1.35 V | 3.92 | 6.7 |
| ss | 0.045 | 0, 1.35 V | 4.42 | 10.3 |
| ff | 0.023 | 7, 1.35 V | 3.73 | 5.6 |
| ss, -40 C, 1.71 V | 0.144 | 7, 0.9 V | 2.91 | 15.0 |
| ff, 125 C, 1.71 V | 0.069 | 0, 1.35 V | 5.27 | 13.2 |
| ss, 125 C, 1.71 V, low R and C | 0.131 | 7, 1.35 V | 6.26 | 7.1 |
| ff, -40 C, 1.89 V, high R and C | 0.030 | 7, 0.9 V | 2.65 | 7.5 |

Two crossings miss the row. At ss, -40 C the code 0 case at 0.9 V reads -0.043 fC and code 7 reads +0.144 fC, so the charge is a fixed -0.10 fC plus about 20 ps of the pump current.

## Cause at ss, -40 C

Hand runs of the same deck at that corner metered the vctrl switches of each side apart. At 0.9 V the up switch node sits 0.31 V above vctrl and the down node 0.30 V below it, so the up current passes the pfet of its transmission gate and the down current the nfet, each with little overdrive. The edges kick both nodes and they take longer than the 270 ps pulse to settle, so over the pulse the up current read 13.2 uA and the down current 12.65 uA at code 7, where the DC currents are 12.85 and 12.74 uA. At tt the same split is below 1 ps.

The next table gives the changes tried in hand runs at code 0 and code 7 and 0.9 V. Each was run at ss and -40 C, and most again at ss and 125 C.

| Change | -40 C, code 0 (fC) | -40 C, code 7 (fC) | 125 C, code 7 (fC) |
|---|---|---|---|
| None | -0.043 | +0.144 | -0.009 |
| Driver pfets 2.75 um | -0.083 | +0.067 | -0.085 |
| Driver pfets 3 um | -0.093 | +0.047 | -0.106 |
| Up-side driver pfets 5 um | -0.053 | +0.069 | -0.212 |
| Switch nfets twice as wide | -0.065 | +0.106 | -0.092 |
| Switches and drivers four times as wide | -0.061 | +0.039 | |
| lvt switches (pfets 1.5/0.35) | -0.011 | +0.112 | |
| lvt switches (pfets 0.75/0.35) | +0.014 | +0.158 | -0.061 |
| Separate driver for each switch gate | -0.090 | +0.073 | |

Of the changes run at both temperatures, every one that brought code 7 under the row at -40 C moved it by as much or more at 125 C, so the spread between the two stayed near 0.15 fC or grew. The four-times switches took code 7 to +0.039 fC but put -0.41 fC on the 0.45 V cases in the spikes at their edges. The lvt pfets took most of the fixed part away, but at 1.35 V the 1.5 um ones added +0.11 fC at tt, and the 0.75 um ones left about 15 ps of current.

Driver pfets of 2.75 um bring the row in at every corner that was run but one. Run through signoff, pump_wake read 0.049 fC at tt, 0.088 fC at ss, 0.024 fC at ff and 0.084 fC at ss, -40 C, and hand runs read 0.071 fC at ff, 125 C, 1.71 V and 0.161 fC at ss, 125 C with low R and C. The crossing at ff, -40 C with high R and C was not run. At ss, -40 C the code 0 charge doubles, and offset_ps rises from 15 to 30 ps at the 2.8 uA of that code. Calibration picks low codes (code 0 at tt and code 1 at ss in the loop runs), and the row stands for the static offset there, so the change was not kept.

## Cause at ss, 125 C with low R and C

The bias gives 6.1 uA at code 0 and 28 uA at code 7 at this crossing. At 1.35 V the tail of the replica amplifier's p input pair sits 56 mV below the supply, so only the n pair works, and the replica settles 33 mV below vctrl. The DC currents then differ by 0.8 % (27.05 uA up, 27.27 uA down), about -0.07 fC over the pulse. The switch nodes add the rest. In a hand run at code 7 the down current came on about 20 ps before the up current and ran at 30.6 uA over the pulse against 29.4 uA up.

## Status

Not fixed. The case is kept as the row pump_net_charge_cold (ss at -40 C), which reads 0.144 fC through `signoff sim signoff/pll.toml pump_wake --corner ss`. The crossing at ss, 125 C with low R and C has no row, because a row's `at` sets the temperature and supply but not the passives. A fix needs switches that conduct well at mid-range at -40 C without adding channel charge at 1.35 V, and a replica amplifier that holds the replica at vctrl at 1.35 V and 28 uA.
