# CI cost, attempt 2: simulator settings for the transistor runs

Row: ci:cpu_minutes.

## What was changed

Nothing landed. Each setting was run by hand on a deck of a CI run, one
ngspice thread, with signoff's .spiceinit, and compared with the deck as the
bench wrote it. The transistor runs of the loop and agreement benches take
about 40 of a corner's CPU minutes, at 2.4 to 2.8 CPU s a simulated ns, with
the step held at a two-hundredth of the ring's period, where every point of
the run is set by the maximum step and none is rejected.

1. A larger maximum step in the loop bench's transistor run (2026-12-21, the
   tt deck of the CI run of commit 7510f53, its first 170 ns; the loop runs
   record, section 3). 12.5 and 25 ps steps cut the CPU time to about 220 and
   170 CPU s against about 390, and moved the ring's period by 280 to 430 ppm,
   which the lock test's 100 ppm limit would read as a loop out of lock.
2. The device bypass of ngspice (`.options bypass=1`) on the agreement's
   transistor deck of the CI run of commit ab0c1e3 at tt, its first 40 ns.
   The matrix load time fell from 96 to 60 s and the run from 126 to 84 s,
   with the same Newton iterations (20 380 and 20 396), but the ring ran
   1.0 % fast (period 1319.9 against 1333.4 ps).
3. The error control tightened (trtol 1) on the same 40 ns. Against a run at a
   four-hundredth of the period (3.33 ps), the bench's 6.67 ps step read
   +73 ppm in 6017 points and 137 s; trtol 1 at 6.67 ps read +52 ppm in 6389
   points with 275 rejected, 150 s; trtol 1 at 13.3 ps and 26.7 ps read +108
   and +106 ppm in about 7600 points with about 2500 rejected, 180 s each;
   13.3 ps with the default control read +520 ppm in 3029 points, 89 s.
4. The agreement bench with its transistor run and fit run at a hundredth of
   the ring's period (a copy of commit 4513556, `signoff sim
   signoff/pll.toml agreement --corner tt`). The transistor run took 22.9
   CPU minutes against 27.4 in CI, on a loaded machine. Its phase errors
   moved by up to 2.6 ps of the 500 ps step (the first peak -116.2 against
   -117.9 ps), and model_error_pct read 5.37 against 6.30 %, part of it from
   the model side, whose start moved with the fit run.

## What it showed

Only a coarser step saves much, and it costs the ring 500 ppm of accuracy
in every transistor run, so the steps stay at a two-hundredth of the period.
Bypass is wrong by 1 % on these models and is not used.
