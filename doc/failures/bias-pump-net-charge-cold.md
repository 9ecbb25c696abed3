# bias: pump net charge at ss, -40 C with the flat unit current

`signoff sim signoff/pll.toml pump_wake --corner ss` on the bias with the
VGS/R share (commit be920ce) read pump_net_charge_cold 0.245 fC against
0.1 fC, at code 7 and vctrl 0.9 V, where the weak-inversion bias had read
0.144 fC. The other cases at ss and -40 C read -0.068 to -0.016 fC, and
pump_net_charge at ss (125 C) read 0.047 fC.

Iu at ss and -40 C is now 2.21 uA, against 1.45 uA from the weak-inversion
bias, so code 7 runs 19.9 uA instead of 13 uA. The charge at that case is
mostly a fixed lead of the up current over the down current through the
vctrl switches (the note on the pump's net charge gives the cause), and it
grows with the current. As a static offset at the lowest code the same run
reads 9.1 ps at 4.42 uA, against 15.0 ps at 2.91 uA before.

Not fixed. The row stays pending with its cause in the pump's switches.
