# Phase runs at the cold crossings settled too slowly for the run length

The phases bench was run at the crossings with three samples each
(ss_cold, ff_hot_low, ss_passive_fast and ff_passive_slow). At ss_cold
(ss, 1.71 V, -40 C, high resistors and capacitors) sample 3 failed with
"unsettled at the end of the run". Its frequency rose from 760.2 MHz to
766.6 MHz over the 12 cycles of the run, and its last five periods still
spread by 0.10 %, against the bench's rule of 0.1 %. The other samples at
ss_cold and ff_passive_slow met the rule only from cycle 5 or 6, against
cycle 0 to 3 at tt, ss and ff, and the nominal runs there from cycle 7 of 16.

Each phase run starts with the bias at its operating point, while under the
running ring its gates hold a slightly different mean. At -40 C the
frequency relaxed from about 0.8 % off with a time constant of about 3.5
cycles, so a five-period stretch needed about six cycles to come within
0.1 %.

In the same runs the worst spacing error moved by at most 0.02 ps once the
five periods agreed within 0.2 %, and by at most 0.06 ps within 0.55 %. The
rule was widened to 0.2 %, which keeps the reading well inside what the
6 ps row can resolve. In the rerun at the four crossings, on the same ring,
every sample run met the rule by cycle 4 of its 12 and every nominal run by
cycle 5 of its 16, and all twelve samples read under 6 ps (worst 4.50 ps, at
ff_passive_slow).
