# model: tuning lag not settled at ss, -40 C, 0.45 V

In the crossing run `signoff sim benches/crossings.toml model --corner
ss_cold` of commit 29b7e0a, the model bench exited 1: "tuning step at
0.450 V: the lag reads 17.33 ns over the window and 17.98 ns over its
second half, so the ring has not settled". The tuning run steps vctrl by
10 mV at 40 ns and reads the lag of the ring's phase over 70 to 100 ns.
At the low end of the window at ss and -40 C the V-to-I runs on its
smallest current, and the lag (17 to 18 ns, against 6.5 to 14 ns at the
other crossings) leaves the phase still moving 30 ns after the step, so
the two halves of the window differ by 3.7 %, over the 3 % rule.

A tuning run whose two readings differ by more than 3 % is now made once
more with its window twice as far after the step and twice as long (100
to 160 ns), and judged by the same 3 % rule. Runs that settle in the first
window cost nothing more.

In the rerun at ss_cold the runs at 0.855 and 1.201 V also took the longer
window (6.93 against 6.48 ns and 6.47 against 6.16 ns in the first), though
their lag is near 7 ns. Band 4 runs near 500 MHz there, so each half of
the first window holds about seven edges, and a 10 mV step moves the
frequency by only a few MHz; the reading's resolution is the likelier
cause at those two points, but it was not run apart. With the longer
windows the five points read 18.41, 11.99, 7.05, 6.54 and 10.60 ns at
0.45, 0.51, 0.855, 1.201 and 1.35 V, and the bench printed every row.
