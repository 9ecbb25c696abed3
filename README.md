# alfa-lanes

alfa-lanes is an integer-N charge-pump PLL for a SKY130 four-lane serial
receiver. It multiplies a 50 MHz reference by N = 12 to 16 and gives the lanes'
samplers eight phases, 45 degrees apart, of a 600 to 800 MHz clock, from one
1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. The feedback divider is a TSPC
4/5 dual-modulus prescaler with TSPC program and swallow counters, so
N = 4P + S. Every analog block is a hand-written transistor subcircuit on the
kit's devices.

```
 ref 50 MHz -> PFD -up/dn-> pump --> loop filter --vctrl-> V-to-I --> ring (4 stages, 8 nodes, 3-bit MIM bank on each)
                ^           ^ code        ^ force                ^ fixed share         | p0..p7
                |           |             |                      |                     v
                |           |         tune_force (buffered taps) bias            8 phase buffers -> lane-sampler loads
                |           |                                                          | buffer 0
              fdiv <-- program + swallow counters (TSPC) <-- 4/5 prescaler <-----------+
```

## 1 Results

Every figure below is from the schematic with estimated wire loads, printed by
the CI run of `signoff run signoff/pll.toml` of 2026-12-20 in a clean clone
(the same benches as `signoff sim signoff/pll.toml BENCH --corner CORNER`). No
figure here comes from a model or an extracted layout yet. The next table
gives the rows of the specification that have a bench.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest band, bottom (MHz) | at most 600 | 341 | 328 | 361 | ring_bands |
| Highest band, top (MHz) | at least 800 | 1099 | 922 | 1354 | ring_bands |
| Band overlap, worst pair (%) | at least 10 | 82.4 | 73.1 | 88.0 | ring_bands |
| Lock on transistors, N = 16 | locked | locked | not yet | no figure | loop |
| Reference spur (dBc) | at most -32 | -70.3 | -59.6 (unsettled) | no figure | loop |
| Power at 800 MHz, buffers loaded (mW) | at most 14 (stretch 10) | 6.78 | | | loop |

At tt the calibration rules picked band 6 and pump code 0. The loop settled
within 50 ps 0.75 us after the pump was enabled, with vctrl at 0.914 V, a
static phase offset of -40 ps and a frequency error of -7 ppm. The bench took
56 minutes of CPU there (cpu_min), over the 30 minutes that the specification
allows a corner, so its two-run scheme is due. At ss (band 7, code 1) the loop
was still pulling in when the 1.8 us run ended, 260 ps and -138 ppm away. In
that CI run the bench stopped with an error on the unsettled run, so the ss
figures were taken afterwards from its waveform by the bench's own measurement
code, as now committed. The ff run, about three times slower than tt, stops at
the bench's time limit.

The lock transient of an earlier 2.5 us run of the same bench at tt, on the
same blocks, is shown below (schematic, drawn by scripts/plot_lock.py from the
run's waveform). The phase error holds near -1.5 ns for about 0.25 us after
the pump is enabled before the loop pulls in, so the pump's start from
en_pump is slower than its bias would suggest. This is an open point for the
pump.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The next table gives the project's own rows from the design review.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Band span, narrowest | at least 1.45 | 1.91 | 1.58 | 2.38 | ring_bands |
| Band step, widest | at most 1.15 | 1.093 | 1.112 | 1.079 | ring_bands |
| Lowest band at the low tap (MHz) | at most 588 | 398 | 336 | 504 | ring_bands |
| Highest band at the high tap (MHz) | at least 816 | 1021 | 885 | 1226 | ring_bands |
| Ring starts differential | 1 | 1 | 1 | 1 | ring_start |
| Ring frequency settled from power-up (us) | at most 1 | 0.27 | 0.23 | 0.26 | ring_start |
| Divider miscounts, N = 12 to 16 | 0 | 0 | 0 | 0 | divider |
| Divider clock, 1.1 x ring top (MHz) | | 1209 | 1015 | 1490 | divider |
| Pump up/down mismatch, worst (%) | at most 5 | 0.42 | 0.38 | 0.43 | pump_match |
| PFD reset pulse (ps) | 150 to 300 | 217 | 283 | 170 | pfd_reset |
| Tap settling, worst step (us) | at most 0.5 | 0.076 | 0.094 | 0.067 | tap_settle |
| vctrl against tap, pump disabled (mV) | at most 10 | 0.005 | 0.082 | 0.004 | tap_settle |

The oscillator gain near 800 MHz is 536 MHz/V at tt, well above the 330 MHz/V
that the loop was planned around. The gain trim takes it up by choosing a
lower pump code. The rows of the specification that need the loop model, the
phases bench, the logic or its flow are not built yet and stand in
signoff/pending.

## 2 Use

Two commands set up a fresh machine on first use and then run. `make loop`
runs the whole loop on transistors at one corner (`make loop CORNER=ss N=16`),
starting near lock with a 2 ns phase error, and prints lock, the reference spur
and the power. `make test` runs the project's pytest cases. Each installs the
Python packages of requirements.txt into the `python3` on the path when it
first runs.

The next table lists the other targets.

| Target | What it runs |
|---|---|
| `make blocks CORNER=ff` | The block benches at one corner: each band's frequency and gain, pump currents, the divider's counts, the PFD reset, tap settling and ring start |
| `make loop-behavioural N=16` | The same loop on behavioural blocks (XSPICE oscillator, divider and PFD), the fallback for a settling run |
| `make signoff` | `signoff run signoff/pll.toml`, every bench at every corner |

The model, logic, layout and datasheet targets of the specification are not
built yet. They are listed in signoff/pending.

## 3 Sign-off

The project needs the `signoff` command on the path. `signoff run
signoff/pll.toml` runs every bench at the typical, slow and fast corners and
holds each figure to the specification's limits, which are copied unchanged in
signoff/pll.limits.toml. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, each
row with its reason. CI (`bash .ci/run`) installs what it uses, runs `make
test` and then `signoff run signoff/pll.toml`, and prints signoff/pending.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, and pll_core.sp that places them |
| benches/ | ngspice decks, the lane-sampler load and the behavioural loop |
| scripts/ | Command benches (loop, ring bands, ring start, divider) |
| alfa_lanes/ | Measurements, calibration rules and ngspice runs, with tests in tests/ |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Block table, design review, failure notes |
