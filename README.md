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

Every figure below was printed by the CI run of `bash .ci/run` on commit
0487cb2 in a clean clone on 2026-12-24, started at 06:20 UTC on an otherwise
idle 8-core machine (`signoff run` on signoff/ring.toml and
signoff/pll.toml; the same benches as `signoff sim signoff/pll.toml BENCH
--corner CORNER`). The ring is drawn, and every bench whose circuit holds it
(ring_bands, ring_start, ring_top, phases, divider, loop, model and
agreement) simulates its extraction, with capacitance and no wire
resistance (section 3); the other blocks are schematics with estimated wire
loads. A figure marked extracted ring comes from such a bench, one marked
schematic from a bench without the ring, one marked model from the sampled
loop model whose parameters the model bench measures on transistors at the
same corner, and one marked logic from the RTL in Icarus. Where a row holds
several values at a corner (every band, N or sample), the table gives the
worst, or the range for a row with two limits. A figure in bold misses its
limit. The model figures of jitter are estimates.

The same run held the drawn ring to the kit's DRC in KLayout and Magic, to
LVS against spice/ring.sp and to its own row, ring_spacing, on the
extracted ring alone: 2.851, 3.312 and 2.92 ps in the worst of ten samples
at tt, ss and ff against 6 ps (0.4627, 0.6054 and 0.3819 ps without
mismatch), and it signed the ring off (SIGNOFF PASS). The picture below
shows the drawn ring (build/layout/ring.gds of commit 0487cb2, drawn by
layout/plot.py); its node tracks run between ground shields in the channel
between the two rows.

![Drawn ring](doc/plots/ring_layout.png)

The next table gives the rows of the specification.

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| range_low | at most 600 MHz | 406.3 | 320.8 | 529.8 | extracted ring | ring_bands |
| range_high | at least 800 MHz | 1195 | 993.8 | 1487 | extracted ring | ring_bands |
| band_overlap | at least 10 % | 65.32 | 62.87 | 67.81 | extracted ring | ring_bands |
| loop_bandwidth | 1 to 3 MHz | 1.565 to 1.895 | 1.493 to 1.902 | 1.519 to 1.912 | model | model |
| phase_margin | at least 50 deg | 54.04 | 50.96 | 55.01 | model | model |
| jitter | at most 12 ps | 8.143 | 8.4 | 6.028 | model | model |
| jitter_stretch (stretch) | at most 9 ps | 8.143 | 8.4 | 6.028 | model | model |
| cold_start | at most 30 us | 16.76 | 16.76 | 16.76 | model | model |
| model_agreement | at most 20 % | 4.278 | 9.247 | 2.015 | model and extracted ring | agreement |
| lock_typical | at least 1 | 1 | - | - | extracted ring | loop |
| lock | at least 1 | 1 | 1 | 1 | extracted ring | loop |
| reference_spur | at most -32 dBc | -82.73 | -82.67 | -91.52 | extracted ring | loop |
| power | at most 14 mW | 12.23 | - | - | extracted ring | loop |
| power_stretch (stretch) | at most 10 mW | **12.23** | - | - | extracted ring | loop |
| phase_spacing | at most 6 ps | 4.727 | 5.035 | 4.233 | extracted ring | phases |
| logic_bench | at most 0 | 0 | - | - | logic | logic |
| logic_reset | at most 0 | 0 | - | - | logic | logic |
| flow_slack | at least 0 ns | no figure | - | - | flow | flow |
| flow_violations | at most 0 | no figure | - | - | flow | flow |

The next table gives the project's own rows from the design review.

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| phase_spacing_second_draw | at most 6 ps | 5.044 | 5.159 | - | extracted ring | phases_second_draw |
| band_span (1.35 V over 0.45 V) | at least 1.45 | 1.473 | 1.453 | 1.496 | extracted ring | ring_bands |
| band_step | at most 1.15 | 1.129 | 1.136 | 1.123 | extracted ring | ring_bands |
| band_low_at_tap | at most 588 MHz | 426.8 | 328.9 | 570 | extracted ring | ring_bands |
| band_high_at_tap | at least 816 MHz | 1149 | 952.5 | 1447 | extracted ring | ring_bands |
| band_high_at_tap_cold (-40 C) | at least 816 MHz | - | 818.4 | - | extracted ring | ring_top |
| ring_start | at least 1 | 1 | 1 | 1 | extracted ring | ring_start |
| ring_settle | at most 1 us | 0.1643 | 0.2308 | 0.1144 | extracted ring | ring_start |
| divider_count | at most 0 | 0 | 0 | 0 | extracted ring | divider |
| pump_match | at most 5 % | 0.8287 | 0.8199 | 1.127 | schematic | pump_match |
| pfd_reset | 150 to 300 ps | 210 | 276 | 162 | schematic | pfd_reset |
| tap_settle | at most 0.5 us | 0.09644 | 0.1173 | 0.08292 | schematic | tap_settle |
| tap_hold | at most 10 mV | 0.009877 | 0.1626 | 0.02491 | schematic | tap_settle |
| oscillator_gain | 300 to 400 MHz/V | 368.5 | - | - | extracted ring | ring_bands |
| ring_antiphase | at most 2 % | 0.06793 | 0.07429 | 0.06409 | extracted ring | ring_bands |
| pump_wake | at most 60 ns | 18 | 17.99 | 18 | schematic | pump_wake |
| pump_net_charge | at most 0.1 fC | 0.03137 | 0.04731 | 0.04635 | schematic | pump_wake |
| pump_net_charge_cold (-40 C) | at most 0.1 fC | - | **0.2453** | - | schematic | pump_wake |
| loop_bandwidth_typical | 1 to 3 MHz | 1.565 to 1.895 | - | - | model | model |
| loop_bandwidth_trim_low | at least 1 MHz | 1.511 | 1.493 | 1.519 | model | model |
| loop_bandwidth_trim_high | at most 3 MHz | 1.957 | 1.938 | 1.918 | model | model |
| phase_margin_trim | at least 50 deg | 53.62 | 50.49 | 55.01 | model | model |
| loop_settling | at least 1 | 1 | 1 | 1 | extracted ring, XSPICE oscillator and divider | loop |
| loop_count | at most 0 | 0 | 0 | 0 | extracted ring | loop |
| loop_correction | at least 1 | 1 | 1 | 1 | extracted ring | loop |
| loop_vctrl | 0.45 to 1.35 V | 0.8504 | 0.7574 | 0.9566 | extracted ring | loop |

The row phase_spacing_second_draw runs the phases bench on a second fixed
draw of ten samples at tt and ss. On the earlier channel, with the node
tracks side by side in phase order, it read 6.181 and 7.237 ps; the tracks
now run between ground shields (failure note "phases: a second draw of
samples over 6 ps on the drawn ring's channel"). The rows that are missed
stand in signoff/pending with their causes: the pump's net charge a cycle
at ss and -40 C, and the power stretch goal, which gates nothing. The jitter estimate now meets its 9 ps stretch goal at every
corner on the drawn ring (8.4 ps at ss). The flow rows wait for the
logic's flow. The unit current is flat in temperature, so the high trim tap
holds at ss and -40 C, where band 7 reaches 818.4 MHz on the extracted ring
(the row band_high_at_tap_cold, run by the ring_top bench). The trimmed
loop is also judged with the trim's count difference one count either side
(rows loop_bandwidth_trim_low, loop_bandwidth_trim_high and
phase_margin_trim), and the jitter estimate covers every band that reaches
800 MHz inside the taps. The runs at the four crossings outside the CI
corners are given in "alfa-lanes design review", section 4.1; they were
made on the schematic ring before it was drawn and have not been run on
the drawn ring. Every row was met there except the pump charge at ss_cold,
the band span at ss_passive_fast (1.423) and one phases sample at ss_cold
(7.11 ps), each in signoff/pending.

The CI run took 113.7 minutes: 11.4 for the ring's rows, 81.4 for the
rows of signoff/pll.toml and 20.6 for its three faults, the rest for
set-up, tests, the drawing and the layout checks. It took 700 CPU minutes
in all (user and system time of .ci/run). The machine ran slower than in
the CI run of commit 185bcc6 (74.9 minutes, 472 CPU minutes): pump_wake,
which holds no part of the ring, printed 10.5 CPU minutes against 7.0, and
the project's tests took 12.1 s against 10.1 s. The model and agreement
benches of a corner now share one set of block runs (model/blocks.py), so
the agreement's 86.7 CPU minutes are its transistor runs alone. The next
table gives the simulator CPU minutes that each bench printed, summed over
its corners and samples. The deck benches pump_match, pfd_reset and
tap_settle print none and take under two minutes each.

| Bench | Runs | CPU minutes |
|---|---|---|
| model | 3 | 152.5 |
| phases | 30 | 101.3 |
| agreement | 3 | 86.7 |
| loop | 3 | 80.8 |
| ring_phases (signoff/ring.toml) | 30 | 79.2 |
| phases_second_draw | 20 | 49.4 |
| ring_bands | 3 | 39.5 |
| ring_start | 3 | 35.1 |
| divider | 3 | 10.9 |
| pump_wake | 4 | 10.5 |
| ring_top | 1 | 1.6 |
| logic | 1 | 0.4 |
| faults (loop filter, PFD reset, lock detector) | 3 | 38.9 |

The extraction gives each finger of the ring its own device (513 devices
in all), and the benches that hold the ring cost 1.45 (loop) to 2.24
(ring_bands) times what they cost on the schematic ring in the CI run of
commit 6bf0548, the divider bench alone about the same. That is far
over the 150 CPU minutes that signoff/pll.toml is held to, and a 2-core
machine would need about four hours for the whole run; signoff/pending
keeps it open with the analysis and four recorded attempts ("CI cost",
attempts 1 to 4).

At tt the loop bench chose band 5 and pump code 3 for N = 16, and the loop settled in its
settling run with a static phase offset of -0.2162 ps and vctrl at 0.8504 V. The
transistor cycles counted N oscillator edges in every fdiv period at every
corner and corrected the 50 ps step with the right sign. The whole loop on
transistors (`make loop`, commit 3660c45, on the blocks before the flat unit
current and the all-MIM ring) locked at tt, ss and ff from a 500 ps phase
error and met every row of the loop bench, the 50 ps step's correction among
them, in 148, 141 and 162 CPU minutes ("alfa-lanes closed-loop runs",
section 5.1). It has not been run again on the present blocks.

The loop bench runs the specification's two runs at each corner (N = 16):
a settling run with an XSPICE oscillator and divider fitted at the corner and
the PFD, pump, filter, tune_force and bias on transistors, then ten reference
cycles on every block's transistors, started in lock, with a 50 ps reference
step at edge 5. "alfa-lanes closed-loop runs" describes both runs, their cost and the
static phase offset. The plot below shows both runs at tt (the loop bench
at tt in the CI run of commit 185bcc6, drawn by scripts/plot_lock.py).

![Lock transient at tt](doc/plots/lock_transient_tt.png)

Random jitter is an estimate: the ring's impulse sensitivity from charge
kicks in a transient, and the device noise of the ring, V-to-I, bias, pump and
R1 from .noise at the cycle's bias points, shaped by the loop model. A search
count one off leaves calibration in a neighbouring band, so the model bench
estimates the jitter at N = 16 in every band that locks at 800 MHz between
the low and high trim taps, each with its own pump code, and prints each
band's figure. The row holds the worst band. The plot below gives the phase
noise by source at tt (the model bench at tt in the CI run of commit 185bcc6,
band 6, the worst band there, drawn by scripts/plot_phase_noise.py).

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

## 2 Use

Two commands set up a fresh machine on first use and then run. `make loop`
runs the whole loop on transistors at one corner (`make loop CORNER=ss N=16`),
from preset codes and vctrl with a 500 ps phase error, for 2.4 us, then a 50
ps reference step and five more reference cycles; it takes two to three CPU
hours ("alfa-lanes closed-loop runs", section 5). `make test` runs the project's pytest
cases. Each installs the Python packages of requirements.txt into the
`python3` on the path when it first runs.

The next table lists the other targets.

| Target | What it runs |
|---|---|
| `make blocks CORNER=ff` | The block benches at one corner: bands, ring start, phases, divider, pump, PFD reset, tap settling and pump wake |
| `make model N=12 CORNER=tt` | The loop model for one N: bandwidth and phase margin after trim, jitter estimate, cold start |
| `make params` | model/params/{tt,ss,ff}.json, the block parameters that the logic bench runs on |
| `make agreement CORNER=tt` | The model against the transistor loop at N = 15 on a phase step |
| `make logic` | Synthesis check, reset test and cocotb cases of the control logic |
| `make gds` | build/layout/ring.gds, the drawn ring, from layout/devices.tcl (Magic, the kit's device generators) and layout/ring.py (KLayout) |
| `make layout CORNER=tt` | The GDS, then `signoff run signoff/ring.toml` (DRC in KLayout and Magic, LVS, extraction and the ring's spacing on the extraction), then the loop bench at CORNER on the extracted ring |
| `make signoff` | The GDS, then `signoff run` on signoff/ring.toml and signoff/pll.toml, every bench at every corner |

The datasheet target of the specification is not built yet. It is listed in
signoff/pending.

## 3 Sign-off

The project needs the `signoff` command on the path. `signoff run
signoff/pll.toml` runs every bench at the typical, slow and fast corners and
holds each figure to the specification's limits, which are copied unchanged in
signoff/pll.limits.toml. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, each
row with its reason. CI (`bash .ci/run`) installs what it uses, runs `make
test`, draws the ring (`make gds`), runs `signoff run` on signoff/ring.toml
and signoff/pll.toml, and prints signoff/pending. The runs check four planted
faults (a loop-filter resistor segment with one end on the wrong net, a PFD
reset pull-up at minimum width, a lock detector that accepts one count off,
and the bank's two lower code lines drawn in each other's place), each a
patch in tests/faults/.

The ring is the one drawn block. signoff/ring.toml, of kind analog, holds
it to the kit's DRC in KLayout and Magic, to LVS against spice/ring.sp and
to its own row, ring_spacing in signoff/ring.limits.toml, read on the
extracted ring alone at tt, ss and ff with ten samples each. In
signoff/pll.toml the ring has the same layout, so every bench of the loop
simulates its extraction, and the other blocks keep their estimated wire
loads. "alfa-lanes blocks and ports", section 4, describes the drawing,
and "alfa-lanes ring phases" defines the ring's phases at the crossings of
opposite nodes.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block, and pll_core.sp that places them |
| layout/ | The ring's device cells (devices.tcl), its placement and wiring (ring.py) and its picture (plot.py) |
| benches/ | ngspice decks, the lane-sampler load, the loop's settling run and the crossing corners |
| scripts/ | Command benches and plot generators |
| alfa_lanes/ | Measurements, calibration rules and ngspice runs, with tests in tests/ |
| model/ | Sampled loop model, its parameter runs and the jitter estimate |
| rtl/, tb/ | Control logic in SystemVerilog and its cocotb bench |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Block table, design review, failure notes |
