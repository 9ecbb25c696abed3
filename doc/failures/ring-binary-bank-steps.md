# Uneven band steps from a binary capacitor bank

With three binary-weighted capacitors a node, ring_bands at ss (hand run
with the ss corner header) read steps between bands of 1.073 at the bottom
and 1.138 between bands 6 and 7, and 2.04 from band 0 to band 7. The
smallest capacitor sets both the top step and the bottom step, so the bank
could not grow without the top step passing 1.15, and the range from band 0
at ff to band 7 at ss was short by about 7 %.

The bank now has a separate pair of light capacitors for bands 4 to 7 and a
heavier pair for bands 0 to 3, selected by four NOR gates from the band
code, and one heavy capacitor for the lower half. The steps at ss then lie
between 1.10 and 1.135, and band 7 over band 0 at 0.45 V is 2.27.
