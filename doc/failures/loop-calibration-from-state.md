# Trim and fit runs from the search run's state read the ring off

The trim runs of the loop bench release the ring and time it from 20 ns,
and the fit run times it from the first fdiv edge after 35 ns. Both were
tried starting from the state that the search run held at the end of their
band's segment (held as in the transistor runs), timed from 8 ns and from
the first fdiv edge after 15 ns. The loop bench at tt on that version
(`signoff sim signoff/pll.toml loop --corner tt`, 2026-12-22 03:18) chose
the same band, code and preset vctrl, but its band 5 read 662.305 MHz at
the low tap and 890.132 MHz at the high tap against 662.428 and 889.917 MHz
from runs that released the ring (-185 and +241 ppm), and the fit run read
800.436 against 800.472 MHz (-45 ppm) over a divider cycle that began 32 ns
after its start. Each of those runs also took longer, because its
operating point held 354 nodes (failure note "Saved-state operating point
took a CPU minute"): the trim run 140 CPU s against 75 to 100 s.

The search run's band states come from a ring at the mid tap and 12.5 ps
steps, 16 ns after a band change. The runs made do not separate the part
of the offset that comes from the tap voltage, from the step and from the
band change.

Not fixed. The trim and fit runs still release the ring. The fit run's
offset would move the preset vctrl by about 0.1 mV and the trim points'
the curve's slope by about 0.04 %.
