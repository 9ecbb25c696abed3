# Whole loop run: three loop rows not printed

`make loop CORNER=C N=16` locked at tt, ss and ff on 2026-12-21 ("alfa-lanes closed-loop runs", section 5), yet each run ended with exit status 2. `signoff sim` judges every row of the loop bench, and three project rows, loop_settling, loop_count and loop_correction, take figures of the two-run scheme (settling_locked, count_errors and correction). The whole-loop path of scripts/loop.py prints none of them, so they are reported as not measured.

Fixed in scripts/loop.py: the whole-loop path now prints settling_locked from its lock test over the 20 reference edges before a step, count_errors over every fdiv period of the run, and correction from the same 50 ps reference step as the transistor run of the two-run scheme, placed at reference edge 120 (after the 2.4 us settling) with five edges to correct it. `locked` is the lock test, the counts and the correction together. A trial of the new path at tt, in a copy with the settling time cut to 0.4 us (20 edges, too short to lock), printed every figure of the bench but the spur, which an unlocked window does not give, and reported settling_locked 0 and correction 0 as an unlocked run should; it took 43 CPU minutes while the CI run shared the machine. With the fix, `make loop CORNER=C N=16` at tt, ss and ff on commit 3660c45 exited 0 with every loop row met ("alfa-lanes closed-loop runs", section 5.1).
