# CI cost, attempt 1: cheaper phases samples and block runs side by side

Row: ci:cpu_minutes (the sign-off in at most 60 minutes on 8 cores and near
200 CPU minutes in all).

## What was changed

Commits 91556b5 and 7dc5ef0, 2026-12-21.

- The phases bench lets each sample search its own band and vctrl by the
  calibration rules and read its spacing there. Only the first sample of a
  corner also measures the circuit without mismatch.
- Ring frequency runs take a hundredth of a period below 0 C and a fiftieth
  above (`alfa_lanes.ring_bench.frequency_steps`). At -40 C the error control
  cut the fiftieth on every sharp edge and rejected many points.
- The model bench's block runs go side by side, six ngspice runs at once.

## What the sign-off printed

The CI run of commit 7510f53 before this round took 79 minutes on 8 cores
(55 for the rows, 24 for the faults). Its benches spent about 390 CPU minutes
without the faults: agreement 122, loop 87, phases 71, model 47, ring_bands
25 and ring_start 15.

The CI run of commit ab0c1e3 after it, in a clean clone with an empty HOME,
took 70 minutes (51 for the rows, 19 for the faults). Its benches spent about
414 CPU minutes: agreement 127, loop 84, model 53 and 42 more in the model
fault, phases 50, ring_bands 24, pump_wake 12, ring_start 12 and divider 11.

Phases fell from 71 to 50 CPU minutes, and the fault stage from 24 to 19
minutes. Every core was busy at the start, though, so the model's six runs
at once slowed the benches beside them, and the agreement run at ff started
11 minutes in, behind the first slot to free. The run missed both bars.
