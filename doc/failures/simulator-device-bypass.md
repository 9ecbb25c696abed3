# Device bypass moves the ring's frequency

`.options bypass=1` took a quarter off the CPU time of a ring run at tt, but
the same run's period over 20 cycles moved from 26.0 ns to 31.7 ns (ring,
v2i, bias and eight loaded buffers, band 5, vctrl 0.9 V). Bypass skips a
device's evaluation while its terminal voltages move less than the
tolerances, and the starved ring's slow edges stay under them for long
stretches. Bypass is therefore kept off in every deck and script, the divider's
count runs included.
