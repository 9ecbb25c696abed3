# charge_pump: slow start after en_pump

While en was low, a shutdown pfet held ib_pump at vdd and two nfets held the sink gate and the amplifier bias at vss. At enable the 2 uA reference had to slew about 0.9 pF of mirror gates. In the tt loop run of the first loop the phase error held near -1.5 ns for about 0.25 us after en_pump rose, before vctrl moved at all, and the design review put the delay at 0.3 to 0.5 us, longer at ss and -40 C (alfa-lanes design review, section 2, DR19).

The shutdown devices were removed. The mirrors, the replica amplifier and the dump buffer stay biased while en is low, and the PFD, which en holds in reset, keeps up and dn low so that both currents flow into the dump. The pump_wake bench steps en_pump with the real PFD and filter and a 1 ns phase error. The first reference cycle after en_pump already delivers its charge within 10 % of a run enabled throughout, so wake_ns reads 18 ns, the time to the end of that cycle, at tt, ss and ff. The charge in the cycle before en_pump is below 0.01 % of the settled charge at every corner. The pump's switches stay off while en is low, so tune_force still holds vctrl on its tap, and tap_error_mv is at most 0.005 mV at tt and ff and 0.082 mV at ss.
