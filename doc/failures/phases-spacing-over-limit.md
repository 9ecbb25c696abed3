# Phase spacing over 6 ps in some mismatch samples

The phases bench misses the phase_spacing row at every corner. The next table
gives the worst adjacent spacing error of the eight buffer outputs over the
ten fixed-seed samples of `signoff sim signoff/pll.toml phases --corner
CORNER`, with the nominal error. The nominal run takes each sample's band
and is retuned to 800 MHz, so its range spans the two bands that the samples
pick at tt and ff.

| Corner | Samples over 6 ps | Worst sample (ps) | Range (ps) | Nominal (ps) |
|---|---|---|---|---|
| tt | 1 of 10 | 6.46 (seed 5, out5 to out6) | 2.19 to 6.46 | 1.68 to 1.96 |
| ss | 2 of 10 | 6.32 (seed 1, out0 to out1) | 2.30 to 6.32 | 1.84 to 1.85 |
| ff | 2 of 10 | 6.48 (seed 5, out5 to out6) | 2.60 to 6.48 | 0.98 to 1.14 |

The nominal error is largest on out3 to out4 and stays under 2 ps, so the
excess comes from mismatch. The same two seeds give the worst samples at
every corner, each on the same pair (seed 1 on out0 to out1 at 5.9 to 6.3 ps,
seed 5 on out5 to out6 at 6.1 to 6.5 ps). The bench does not separate the
devices that set these errors.

The ring and V-to-I were then re-centred, with the headers and footers
lengthened and matched, a wider buffer first stage and a dummy hold device
on every node. The bench was changed at the same time to read each run over
its first settled periods (failure note "Phase runs read before the ring had
settled"), and signoff now bins multi-finger devices by their finger width.
These changes were not run apart. The next table gives the ten-sample runs
with all of them, on the same seeds.

| Corner | Samples over 6 ps | Worst sample (ps) | Range (ps) | Nominal (ps) |
|---|---|---|---|---|
| tt | 0 of 10 | 4.40 (seed 8, out4 to out5) | 2.10 to 4.40 | 1.33 (out3 to out4) |
| ss | 0 of 10 | 4.85 (seed 8, out3 to out4) | 2.28 to 4.85 | 1.88 (out3 to out4) |
| ff | 0 of 10 | 4.03 (seed 7, out4 to out5) | 1.95 to 4.03 | 0.41 (out7 to out0) |

The row is met at the three corners of the limits file. At tt and ss the
worst sample is seed 8, in which out4 lags its place by about 4.5 ps, so the
two spacings on either side of it are its largest.

The row is missed again on the later ring and V-to-I, which hold the open
bank plates, drop the rail switches, degenerate the footers and self-bias
the fixed share, and then double every V-to-I branch. The next table gives
the ten-sample runs on those two versions with the same seeds.

| Version | Corner | Samples over 6 ps | Worst sample (ps) | Nominal (ps) |
|---|---|---|---|---|
| held plates, self-biased share | tt | 0 of 10 | 5.92 (seed 10) | 0.11 |
| held plates, self-biased share | ss | 1 of 10 | 7.48 (seed 10) | 0.10 |
| held plates, self-biased share | ff | 0 of 10 | 5.77 (seed 10) | 0.07 |
| V-to-I branches doubled | tt | 1 of 10 | 6.02 (seed 2) | 0.39 |
| V-to-I branches doubled | ss | 3 of 10 | 7.35 (seed 9) | 0.09 |
| V-to-I branches doubled | ff | 0 of 10 | 5.54 (seed 10) | 0.07 |

The nominal error fell, and the excess is an even-odd pattern. Each
sample's eight errors were split into a part that alternates in sign from
one pair to the next and the rest. Over the ten samples the alternating
part was 1.0 ps rms at every corner on the first re-centred ring and 1.9 to
2.9 ps on the two later versions, while the rest stayed at 1.3 to 1.6 ps
rms a spacing. In seed 10 at ss on the held-plate version the errors run
-3.60, +6.22, -6.67, +7.48 and -5.91 ps around the first five pairs. A part
that alternates is a difference between the rising and falling delays that
all stages share, which the header and footer currents set, so the balance
of vbp and vbn under mismatch is the first suspect. The bench does not
separate the devices, and no run has tested this.

## Where the mismatch sits

Seeds 9 and 2 at tt and seed 9 at ss were split by hand runs in ngspice, one thread, outside signoff. Each run starts from the sample's last phase deck as the bench wrote it, at the band and vctrl that the sample's own search chose and from the same start state. The bench's decks reproduce only with the .spiceinit settings that signoff supplies (ngbehavior=hsa among them). Without them seed 9 at tt ran at 816.9 MHz with a worst error of 2.86 ps. With them every rerun gave the bench's eight errors to the printed 0.01 ps. The ss sample was not on disk, so the phases bench script searched it once outside signoff, with an ss header written from the tt one (ss models, high resistors and capacitors, 125 C, 1.71 V). It took band 7 at 0.9417 V and read 7.51 ps on out3 to out4 at 799.3 MHz.

The kit draws one threshold shift for each transistor, and one value for each resistor head, resistor body and MIM capacitor, in the order in which the instances are expanded. One transistor inserted ahead of the V-to-I changed 511 of the deck's 712 drawn values, while an instance added at the end, or ideal sources added through renamed ring ports, changed none. The splits below therefore keep every instance in place and use ngspice's alter before the transient. Every device outside the group under test is set to the value that the same deck draws with MC_MM_SWITCH=0. Set to its own draws, the deck reproduced the sample exactly, and set to the nominal values it reproduced the nominal circuit exactly.

The alternating part below is the mean of the eight errors with every second sign flipped, taken with the sign of out0 to out1.

In the first experiment the ring's vbp and vbn ports were moved to ideal sources, while the V-to-I ran on into its own nodes. This is a hand experiment only. The next table gives the worst error and the alternating part of each run.

| Run | tt, seed 9 (ps) | tt, seed 2 (ps) | ss, seed 9 (ps) |
|---|---|---|---|
| Bench, and its deck rerun | 6.30, -3.92 | 6.16, +1.09 | 7.51, -4.96 |
| vbp and vbn held at the sample's own means | 6.40, -3.99 | 6.26, +1.18 | 7.63, -5.01 |
| vbp and vbn held at the nominal circuit's means | 6.29, -3.95 | 6.17, +1.24 | 7.54, -4.97 |
| Nominal circuit | 0.57, +0.10 | 0.14, +0.01 | 0.10, -0.01 |

The samples' vbp sat 4 to 10 mV above the nominal circuit's and their vbn 9 to 11 mV below it. Holding both at the nominal values moved no spacing by more than 0.3 ps and only raised the frequency (to 823.1, 830.8 and 818.7 MHz). Every header moved by +10 mV together in the nominal circuit gave an alternating part of 0.00 ps, and every footer +0.18 ps. The balance of vbp and vbn, the V-to-I and the bias are ruled out.

In the second experiment only one group of devices kept its draws. The next table gives the worst error and the alternating part with each group alone.

| Group keeping its draws | tt, seed 9 (ps) | ss, seed 9 (ps) | tt, seed 2 (ps) |
|---|---|---|---|
| Whole ring | 5.84, -3.72 | 6.94, -4.72 | 3.30, +1.05 |
| Stage inverters | 3.54, -2.62 | 4.49, -3.34 | 1.66, +0.52 |
| Stage headers | 1.39, -0.71 | 1.47, -1.02 | not run |
| Stage footers and footer resistors | 1.10, -0.69 | 1.04, -0.87 | not run |
| Stage pfets and nfets | 1.86, -0.79 | 2.72, -1.47 | not run |
| Latches | 2.26, -1.08 | 2.39, -1.35 | 1.56, +0.51 |
| Latch pfets and nfets | 2.21, -1.02 | 2.33, -1.28 | not run |
| Latch headers, footers and resistors | 0.56, +0.04 | not run | not run |
| Banks | 0.59, +0.12 | 0.16, +0.00 | 0.27, +0.03 |
| Band logic, hold and dummy hold devices | 0.58, +0.10 | not run | 0.14, +0.01 |
| Phase buffers | 1.33, -0.08 | 1.63, -0.20 | 2.79, +0.15 |
| Sampler loads and prescaler dummies | 0.57, +0.09 | 0.10, -0.01 | 0.14, +0.01 |
| V-to-I, bias and enable inverters | 0.67, +0.14 | 0.10, -0.01 | 0.12, +0.01 |

The alternating part lies in the ring's stage inverters and latches, and the groups add up (at tt, seed 9, the stages and latches give -2.62 and -1.08 ps against -3.72 ps for the whole ring). No group carries it alone. The banks, the hold devices, the loads and everything outside the ring add nothing. The buffers add errors that do not alternate. Seed 2 is of that kind, because out2 runs early by about 2.5 ps at p2 and by about 2.6 ps more in its buffer (first nfet -10.1 mV, output pfet +10.1 mV), so the spacings on either side of out2 read -4.12 and +6.16 ps.

## Cause

The eight stage inverters form one loop, p0 to p5 to p2 to p7 to p4 to p1 to p6 to p3 and back to p0, with an even number of inversions. The loop carries two transitions half a cycle apart. One is the rising edge at p0, p2, p4 and p6 with the falling edge at p1, p3, p5 and p7, and the other is the reverse. The latches are what holds the two half a cycle apart. The stage 2 and 4 inverters pull the first transition up and the stage 1 and 3 inverters pull it down, and the second transition uses the other halves. A rise and fall imbalance that every stage shares therefore delays both transitions alike. The imbalance of one device delays one transition only, and that transition slips against the other until the latches make up the difference. The slip moves the rising edges of the odd phases against those of the even phases, which is the even-odd pattern.

The next table gives the alternating part when one device of the nominal circuit (tt, band 6, 0.7779 V) moves by +10 mV, with the spread of that device's draw over the ten tt samples. Stage 1 is XS1a, or XL0a for a latch device, and stage 2 is XS2a or XL1a.

| Device | W/L (um) | Stage 1 (ps) | Stage 2 (ps) | Draw, 1 sigma (mV) | Alternating part, 1 sigma (ps) |
|---|---|---|---|---|---|
| Stage header | 67/0.7, lvt | -1.16 | +1.17 | 1.66 | 0.19 |
| Stage footer | 44.6/0.6 | -2.00 | +1.76 | 0.62 | 0.12 |
| Stage pfet | 20/0.15 | -0.74 | +0.69 | 3.21 | 0.23 |
| Stage nfet | 12/0.15, lvt | -0.39 | +0.35 | 3.78 | 0.14 |
| Latch pfet | 1.4/0.15 | +0.13 | -0.13 | 12.4 | 0.16 |
| Latch nfet | 0.7/0.15 | +0.14 | -0.15 | 28.4 | 0.41 |
| Latch header or footer | 14.9/0.7, 11.2/0.6 | +0.02 | not run | 3.7, 1.4 | under 0.01 |

The sign turns over from one stage to the next, and the response of XS2a is that of XS1a moved on by five phases, as the ring's symmetry requires. The kit scales up the draw of a short, narrow nfet_01v8, so the latch nfet draws 28 mV. A stage footer resistor's body gives -0.15 ps for +1 %. In a buffer, 10 mV on the first nfet moves its output by 1.6 ps, on the output pfet by 0.6 ps, and on the other two devices by under 0.15 ps.

The sum of these responses, each moved round the ring to the device's place and scaled by its draw, predicted all eight errors of each of the ten tt samples within 0.58 ps (seed 9, 5.96 ps against 6.30 ps). Over the ten samples the predicted alternating part is 1.26 ps rms from the latch pfets and nfets, 0.72 ps from the stage footers and their resistors, 0.66 ps from the stage headers, 0.55 ps from the stage nfets, 0.49 ps from the stage pfets and 0.39 ps from the buffers.

The ten tt samples were rerun with p0 to p7 saved. The next table gives the worst error and the alternating part of the buffer outputs, of the rising edges at the ring nodes, and of the crossings of p(k) with p(k+4), each over the bench's window.

| Seed | Outputs (ps) | Ring nodes, rising (ps) | Pair crossings (ps) |
|---|---|---|---|
| 1 | 3.04, +0.88 | 2.22, +0.77 | 1.73, +0.26 |
| 2 | 6.16, +1.09 | 3.20, +1.02 | 1.63, -0.32 |
| 3 | 1.11, +0.06 | 2.36, +0.30 | 1.27, -0.04 |
| 4 | 5.08, -2.52 | 4.35, -2.26 | 1.46, +0.59 |
| 5 | 1.89, +0.21 | 1.81, -0.21 | 1.43, +0.31 |
| 6 | 2.04, +0.97 | 2.57, +1.63 | 0.94, +0.05 |
| 7 | 4.82, -3.00 | 3.84, -2.38 | 1.20, +0.20 |
| 8 | 3.13, -1.63 | 1.72, -1.02 | 0.74, -0.13 |
| 9 | 6.30, -3.92 | 5.82, -3.76 | 1.17, +0.10 |
| 10 | 5.95, -4.86 | 5.75, -4.64 | 1.26, -0.20 |
| Alternating part, rms | 2.45 | 2.28 | 0.27 |

The pattern is already at the ring nodes. At seed 9 the falling edges of p(k+4) alternate by +4.50 ps where the rising edges of p(k) alternate by -3.76 ps, so the second transition runs about 4 ps early against the first. The crossing of each pair lies midway between its two transitions, so the slip cancels there.

## Stronger latches

In a hand copy of the cell netlist all four latch transistors were doubled in width and the four latch footer resistors halved in length. The draws stay the same, and the kit scales the larger devices' shifts down. At band 6 and 0.7779 V seed 9 at tt fell from 799.6 to 687.5 MHz, and band 7 at 0.875 V brought it back to 799.9 MHz. There its worst error fell from 6.30 to 3.71 ps (alternating part -1.60 ps), and the stage responses to +10 mV became -0.60 ps for the header, -0.55 ps for the footer and -0.27 ps for the pfet, with +0.09 ps for the latch pfet. The ring supply of the nominal circuit drew 2.55 mA at 827.2 MHz against 2.42 mA at 825.3 MHz before. The bands fall by about 14 %, while seed 9 at ss already takes band 7, the top band. This size is therefore not a fix as it stands. Only seed 9 at tt was run.

In all 106 phase runs of 20 to 35 s each were made for these splits, about 50 CPU minutes, and the ss search took 1.2 CPU minutes. Of ss only seed 9 was run, ff was not run, and nothing here went through signoff.

## Status

Not fixed on the current ring and V-to-I. A fix has to shrink the slip between the two transitions, or stop the outputs from seeing it. The ways open are these:

- Take each phase from the crossing of p(k) with p(k+4), so that a buffer input compares the pair. The slip then cancels to first order (1.73 ps worst over the ten tt samples at the ring nodes), and the buffer's own offset must fit in what is left. Averaging later does not do it. In a hand run with the first-stage outputs of buffers k and k+4 cross-coupled by inverters of up to 9/11 um, the alternating part of seeds 9 and 10 fell by less than a third.
- Hold the transitions together harder with more latch current against the stage current. Doubling the latches cut the stage responses to between a quarter and a half, but the bank and stage sizes must then give the speed back so that ss still reaches 800 MHz.
- Cut the draws that feed the slip, largest first: the latch nfets (28 mV at 0.7/0.15), then the stage footers and headers, then the stage pfets.

The bias lines need no change for this row. The buffers must be matched as well, because seed 2 still reads 5.07 ps with its alternating part taken out, about half of it from buffer 2.

## A buffer that reads the pair crossing

A two-input buffer was then tried in a copy of the repository, with no change to the product. Its first stage is a self-biased complementary receiver (nfet pair 6/0.15 um and pfet pair 2 and 8/0.15 um on 16/0.15 um tails, with a 1.5 um pfet holding part of the p tail on) whose inputs are p(k) and p(k+4), so that each ring node drives one buffer's in and the opposite buffer's inb. An inverter of 4/6 um restores the swing ahead of today's 10/20 um output stage. Driven rail to rail by the ring's slow edges, such a receiver fires at a weighted mix of the rise of p(k) and the fall of p(k+4), and the narrow in-side pfet and the fixed tail bring that weight near the half that cancels the slip. The symmetric receiver gave a weight of 0.85 and 6.21 ps on seed 9 at tt, an nfet pair with a mirror load about 1.0, and two inverters driving one node 0.79 to 0.86.

The next table gives the phases bench on the copy, each sample searching its own band and vctrl, with `signoff sim signoff/pll.toml phases --corner CORNER` (20.4 CPU minutes at tt and 19.0 at ss).

| Corner | Worst of 10 samples (ps) | Seed 9 (ps) | Nominal (ps) | Today's buffer, worst (ps) |
|---|---|---|---|---|
| tt | 3.96 (seed 3) | 1.31 | 0.06 | 6.30 |
| ss | 4.44 (seed 3) | 1.71 | 0.10 | 7.51 (seed 9) |

The ring runs 1.2 to 2.4 % faster in the searched bands and 3.2 % faster in band 7 at 1.35 V at ss (982.2 against 952.0 MHz), because the receiver's source nodes follow its inputs. The eight buffers draw 3.07 mA at 800 MHz at tt against 2.55 mA, about 0.9 mW more, which would put the loop near 10.5 mW against the 10 mW stretch goal (an estimate, the loop bench was not run). Only the rising edge of each output is placed by the crossing. The falling-edge spacing of seed 9 stays at 7.28 ps and the duty cycle moves from about 51 to 54.6 %. ff, the jitter of the new buffer, and the ring_bands, divider, loop and agreement benches were not run on it, and the blocks that drive one buffer from one clock (the model's divider run, the divider bench and the noise model's held ring) would need a complementary input.

## Fix

The two-input buffer is the product's phase_buffer (ports vdd vss in inb
out), with its four input devices 1.1 times the study's (nfet pair
6.6/0.15 um, pfet pair 2.2 and 8.8/0.15 um), so that each ring node carries
the load of the single-input buffer and the band plan holds (failure note
"Two-input phase buffer at its study sizes"). Buffer k takes p(k) and
p(k+4) in the core, in the ring benches and in the noise model's held ring,
and the divider runs drive the buffer from a clock and its complement. The
phases bench with `signoff sim signoff/pll.toml phases --corner CORNER`
(hand runs of 2026-12-21 on the circuit of commit 0962620) read a worst spacing error
of 3.90 ps at tt, 4.32 ps at ss and 3.58 ps at ff over the ten samples, with
0.09, 0.11 and 0.11 ps for the circuit without mismatch. The falling edges are not
placed by the crossing, and the lane samplers take the rising edge. The
crossings ff_hot_low and ss_passive_fast were not rerun on this buffer.
