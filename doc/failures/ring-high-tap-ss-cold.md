# Highest band short at the high tap at the ss_cold crossing

ring_bands at the ss_cold crossing (ss devices, 1.71 V, -40 C, resistors
and capacitors high) read band 7 at the high tap at 783.9 MHz, under the
816 MHz of band_high_at_tap. The run was `signoff sim
benches/crossings.toml ring_bands --corner ss_cold` on the ring and
V-to-I of 05:13 on 2026-12-21. Band 7 still reached 868.7 MHz at 1.35 V, and every other
ring_bands row was met there (span 1.505 to 1.518, step 1.096 to 1.130,
band 0 at the low tap 287.3 MHz).

The tap ladder is set by a weak-inversion copy of Iu, which falls with
temperature. At -40 C the high tap sits at 1.083 V, against 1.182 V at tt
and 1.218 V at ss (125 C), so band 7 is read 0.27 V below the top of the
window. At ss (125 C) the same row reads 912.1 MHz.

Not fixed. The ring cannot simply be made faster at ss, because the
oscillator gain at tt is within 2 % of its 400 MHz/V limit and rises with
the speed of band 5 at the mid tap. A wider tap step at low temperature in
the bias, or a faster ring with a smaller span, are the options left.

The ring with the placement's wire loads and gate-switched upper band
capacitors reads 785.0 MHz at the high tap of 1.083 V and 875.0 MHz at
1.35 V at this crossing (`signoff sim benches/crossings.toml ring_bands
--corner ss_cold`, 2026-12-22), and 822.1 MHz at 1.19 V in a hand run of
the bench's band sweep, so the row is met once the bias puts the high tap
near 1.19 V there. Not fixed with today's bias.

## Rerun on the temperature-flat bias

With Iu set by a beta multiplier and a VGS/R share together (bias of commit
be920ce, ring unchanged), the same command read the high tap at 1.201 V and
band 7 there at 818.9 MHz, which meets band_high_at_tap by 2.9 MHz. The
other rows held (span 1.511 to 1.537, step 1.096 to 1.130, band 0 at the
low tap 268.3 MHz, gain 336.8 MHz/V). The run took 4.57 CPU minutes.

## Rerun on the all-MIM ring

The ring with every band capacitor MIM and a header 2.7 times its first
width reads band 7 at the high tap of 1.201 V at 828.9 MHz at ss, -40 C
and 1.71 V (`signoff sim signoff/pll.toml ring_top --corner ss --at
temp=-40`, commit f447c64, 0.42 CPU minutes), which meets
band_high_at_tap_cold by 12.9 MHz.
