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

RESULTS_TABLE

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
