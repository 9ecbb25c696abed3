# Whole loop run: three loop rows not printed

`make loop CORNER=C N=16` locked at tt, ss and ff on 2026-12-21 (doc/loop_runs.rst section 5), yet each run ended with exit status 2. `signoff sim` judges every row of the loop bench, and three project rows, loop_settling, loop_count and loop_correction, take figures of the two-run scheme (settling_locked, count_errors and correction). The whole-loop path of scripts/loop.py prints none of them, so they are reported as not measured.

Not fixed. The whole run should print its count of oscillator edges in every fdiv period, its lock test as settling_locked, and place the 50 ps step at its end for the correction, about 5 reference cycles (4 CPU minutes) more. CI runs only the two-run scheme and is not affected.
