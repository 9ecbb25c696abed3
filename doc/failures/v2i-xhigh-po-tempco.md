# Negative temperature coefficient of res_xhigh_po not simulated

To raise the tuning current at ss (125 C) against the fixed share, 40 % of
the tuning resistor was moved to res_xhigh_po, whose model gives its body a
tc1 of about -2.5e-3 per kelvin. Operating points at tt, ss and ff changed
the corner ratios of the tuning current by less than 0.5 %, and ring_bands
at ss read the same spans. The model writes the body resistance as an
expression of its own voltage, and ngspice applies no temperature
coefficient to such a resistor. A design that relies on a coefficient the
simulator drops cannot be checked, so the tuning resistor stays all
res_high_po. Not fixed.
