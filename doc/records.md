# Recorded runs

These runs lie outside the specification's rows. Each is a make target on benches/records.toml, run on the
transistor-level schematic with the estimated wire loads, and its figures are copied here from the run's log.
The runs from the crossings on were made on commit 757853a's benches with the schematics of commit 525235f
(OA1 design K, before any layout key), by the commands of `make records`, each with its own `--out` folder
under build/signoff/records.

## Code step at typical

`make step` runs benches/step.sp at tt on `pranull_analog` with the sensor balanced. The code pins switch at
2 us with 2 ns edges through the kit inverters and the steering tree. Tau is the time to 63 % of the settled
step, the peak excursion is the largest distance from the settled output, and the error is read 4.5 us after
the change, where the comparator would decide.

| Code change | Tau (us) | Peak excursion (mV) | Error at the decision (mV) |
|---|---|---|---|
| 32 to 16 | 0.379 | 216.3 | -0.098 |
| 48 to 40 | 0.371 | 138.1 | -0.072 |
| 31 to 32 | 0.276 | 483.2 | -0.364 |
| 0 to 1 | 0.108 | 32.1 | -0.036 |

The change from 31 to 32 flips every select bit, so the tree passes through other codes and the old slice is
parked before the new sink gate has risen. The output swings by almost half a volt and still settles to
0.36 mV, well inside the 13.9 mV step at ss_cold. The same bench at ss_cold has not been run.

## OA2 noise

`make oa2-noise` runs benches/oa2_noise.sp, a `.noise` analysis of OA2 alone at its noise gain of 105 with
noiseless network resistors, integrated from 1 Hz to 1 kHz and referred to the input.

| Corner | Input noise (uV rms) | Pair | Fold sources | Mirror | Cascodes | Output stage |
|---|---|---|---|---|---|---|
| tt | 0.967 | 0.854 | 0.378 | 0.219 | 0.059 | 0.002 |
| ss_cold | 0.866 | 0.776 | 0.329 | 0.163 | 0.055 | 0.002 |
| ff_hot | 1.100 | 0.956 | 0.440 | 0.299 | 0.061 | 0.002 |

Times 105, the tt figure is 102 uV at the output, against the 150 uV row. The kit's resistor models carry no
flicker noise.

## Crossings of the specification's ranges

Each block's shortest bench ran once at three corners of benches/records.toml that cross the ranges:
ss_cold_low_passives (ss, 1.62 V, -20 C, low resistance and capacitance), ff_low_supply (ff, 1.62 V, 85 C,
typical passives) and ff_hot_high_passives (ff, 1.98 V, 85 C, high resistance and capacitance). Offsets are
the sigma of 30 fixed-seed samples. Every figure meets its row's limit.

| Bench | ss_cold_low_passives | ff_low_supply | ff_hot_high_passives | Limit |
|---|---|---|---|---|
| OA1 open-loop gain, worst tap (dB) | 81.38 | 82.43 | 86.58 | at least 80 |
| OA2 open-loop gain, worst output level (dB) | 109.32 | 106.33 | 106.63 | at least 80 |
| OA1 offset sigma (mV) | 0.285 | 0.276 | 0.265 | at most 0.3 |
| OA2 offset sigma (mV) | 0.279 | 0.281 | 0.276 | at most 0.3 |
| Comparator offset sigma (mV) | 1.09 | 1.03 | 1.07 | at most 3 |
| Bridge current I0 (uA) | 99.79 | 101.43 | 101.81 | |
| iref pin (V) | 0.733 | 1.192 | 1.558 | at least 0.2 |
| Headroom above the bridge top (V) | 0.610 | 0.607 | 0.786 | |

OA1's gain at ss_cold_low_passives has 1.4 dB of margin, the thinnest of the set. The mirror bench
(benches/mirror.sp) gives the same I0 at ss_cold and ff_hot as at the two crossings with those devices,
since it holds no kit passive: 99.79 uA and 101.81 uA, and 100.17 uA at tt.

## Loop margins at the crossings

benches/stability.sp breaks each loop by double injection (Pranull datasheet, Loops and noise). These runs
were made with `signoff sim` on the circuits of commit de63557 (OA1's zero resistor at 33 kOhm), with OA1's
first stage, the slices, OA2, RF with CF and R01 with R02 extracted; `make records` repeats them. Phase margin
in degrees, with the crossover frequency:

| Corner | OA1, code 0 | OA1, code 32 | OA1, code 63 | OA2, code 32 |
|---|---|---|---|---|
| ss_cold_low_passives | 67.8 (1.33 MHz) | 67.1 (1.30 MHz) | 66.7 (1.29 MHz) | 88.7 (911 kHz) |
| ff_low_supply | 76.9 (1.25 MHz) | 76.2 (1.22 MHz) | 75.8 (1.21 MHz) | 91.2 (565 kHz) |
| ff_hot_high_passives | 76.2 (1.74 MHz) | 76.3 (1.68 MHz) | 76.1 (1.67 MHz) | 93.6 (493 kHz) |

The project's row phase_margin_oa1_low_passives in benches/records.toml holds OA1's margin at
ss_cold_low_passives, codes 0, 32 and 63, to the specification's 55 degrees.

Capacitance on the sensor pins, added on each of bridge, arm_a and arm_b, at code 63. OA1's margin in degrees:

| Corner | 0 pF | 2 pF | 3 pF | 4 pF | 5 pF | 10 pF |
|---|---|---|---|---|---|---|
| ff_hot | 72.8 | 64.4 | 60.9 | 57.9 | 55.1 | 44.8 |
| ss_cold_low_passives | 66.7 | 59.1 | 56.0 | 53.2 | 50.7 | 41.3 |

OA2 keeps 84.9 degrees or more in every one of these runs. The largest capacitance that keeps OA1's 55 degrees
at both corners without mismatch, as the rows judge it, is 3 pF on each pin, which the Pranull datasheet
(Operating conditions) states.

With mismatch, 16 fixed-seed samples at code 63: OA1 reads 67.4 to 75.4 degrees at ff_hot (72.8 without
mismatch) and 58.3 to 70.0 degrees at ss_cold_low_passives (66.7 without), and OA2 88.9 to 89.9 and 87.9 to
90.8 degrees. No limit applies to these samples; they show how far mismatch moves the margins.

## Input common-mode range at ss_cold

benches/oa1_common_mode.sp and benches/oa2_common_mode.sp break each loop as the open-loop benches do and
move both inputs together from vmid. Open-loop gain in dB:

| Inputs at | -400 mV | -350 mV | -300 mV | -250 mV | -200 mV | -100 mV | vmid | +100 mV | +200 mV | +300 mV | +400 mV | +450 mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| OA1, tt | | 81.9 | 82.9 | 83.6 | 84.2 | 85.2 | 86.1 | 87.0 | 87.9 | 89.2 | 90.6 | 91.3 |
| OA1, ss_cold | | 72.6 | 78.5 | 80.5 | 81.4 | 82.7 | 83.6 | 84.3 | 85.3 | 86.5 | 88.0 | 88.6 |
| OA2, tt | 105.6 | 107.9 | 109.0 | 109.6 | 110.0 | 110.6 | 111.0 | 111.1 | 111.2 | 111.1 | 111.0 | |
| OA2, ss_cold | -68.8 | 89.9 | 101.4 | 107.3 | 109.4 | 110.7 | 111.2 | 111.3 | 111.3 | 111.2 | 111.0 | |

OA1 keeps 80 dB from vmid - 0.25 V to vmid + 0.45 V at ss_cold and loses 5 dB at vmid - 0.3 V.
OA2's pair stops at vmid - 0.4 V at ss_cold. In calibration node A stays
well inside both ranges (see Node range below).

## OA1 recovery

benches/oa1_recovery.sp holds OA1 in its INIC loop as the offset bench does, forces node A to vmid + 0.2 V
and to vmid - 0.4 V from 1 us to 11 us through a bench switch, and times node A's return to within 1 mV of its
value before the push.

| Corner | Peak after +0.2 V | Back within 1 mV | Peak after -0.4 V | Back within 1 mV |
|---|---|---|---|---|
| tt | +213.6 mV | 2.24 us | -414.0 mV | 5.85 us |
| ss_cold | +212.8 mV | 2.30 us | -414.1 mV | 6.35 us |
| ff_hot | +207.5 mV | 2.33 us | -413.9 mV | 5.96 us |

With the fold reference reworked (pair at 2.5 uA per side, folding sources at 1.45 times the tail at ss_cold)
and the extracted core, node A is back within 1 mV after 1.55 us and 4.86 us at ss_cold
(`signoff sim benches/records.toml oa1_recovery --corner ss_cold`).

## OA2 recovery

benches/oa2_recovery.sp holds OA2 at its noise gain with node A at mid-rail, as the offset bench does, and
forces node B to node A + 0.2 V and to node A - 0.2 V from 1 us to 11 us through a bench switch. Either push
steers the whole tail into one folding branch, whose source carries only 0.64 of the tail (18.4 against
29.0 uA at ss_cold), and rails the output. The bench times vout's return to within 1 mV of its value before
the push. The runs use the extracted oa2 (`signoff sim benches/records.toml oa2_recovery --corner
tt,ss_cold,ff_hot`).

| Corner | Back within 1 mV after +0.2 V | Back within 1 mV after -0.2 V |
|---|---|---|
| tt | 4.08 us | 2.26 us |
| ss_cold | 3.99 us | 2.76 us |
| ff_hot | 4.14 us | 1.73 us |

On the schematic at ss_cold the starved folding node is back at its settled level within 0.2 us of the
release. The rest is the output leaving the rail and the loop settling, which a larger folding current does
not shorten (see the design notes). In a calibration the largest steering comes from a code step: node B
moves up to 10, 15, 15 and 26 mV from node A for the steps 0 to 1, 32 to 16, 48 to 40 and 31 to 32 at
ss_cold (schematic), and the last briefly starves one folding branch. The step bench at ss_cold on the
extracted core still reads -0.09, -0.09, -0.22 and -0.08 mV at the decision for 32 to 16, 48 to 40, 31 to 32
and 0 to 1 (`signoff sim benches/records.toml step --corner ss_cold`).

## Offset sigma over 300 samples at ss_cold

A sigma from 30 samples is uncertain by about 13 %, so each op-amp's offset bench ran 300 mismatch samples
(seeds 1 to 300) at ss_cold on both netlists, after the bias rework that put OA1's pair at 2.5 uA per side.
The bound is the one-sided 95 % upper bound of the true sigma, sigma x sqrt(299 / chi2(0.05, 299)) =
1.0725 sigma, against the 0.3 mV row.

| Op-amp | Netlist | Sigma (mV) | 95 % bound (mV) | Largest sample (mV) |
|---|---|---|---|---|
| OA1 | extracted | 0.232 | 0.249 | -0.790 |
| OA1 | schematic | 0.231 | 0.248 | +0.660 |
| OA2 | extracted | 0.228 | 0.245 | -0.781 |
| OA2 | schematic | 0.244 | 0.262 | -0.661 |

The runs are `signoff sim signoff/pranull.toml oa1_offset --corner ss_cold --samples 300`, the same for
oa2_offset, and both again with `--schematic`. Over 300 samples the two netlists of OA1 agree within
0.001 mV, while seeds 1 to 30 alone had read 0.285 and 0.180 mV on the earlier design.

## Code step at ss_cold

The step bench of the first section, at ss_cold (`signoff sim benches/records.toml step --corner ss_cold`):

| Code change | Tau (us) | Peak excursion (mV) | Error at the decision (mV) |
|---|---|---|---|
| 32 to 16 | 0.060 | 332.6 | -0.166 |
| 48 to 40 | 0.044 | 315.6 | -0.176 |
| 31 to 32 | 0.299 | 523.7 | -0.450 |
| 0 to 1 | 0.216 | 195.8 | -0.135 |

Every trial settles within 0.45 mV of its final value by the decision, against a 13.9 mV step at ss_cold.

## Calibrations near code boundaries at ss_cold

`signoff sim signoff/pranull.toml calibrate --corner ss_cold --samples 0` at d from 0.66 % to 0.78 %, where
the null crosses codes 18, 17 and 16. Without mismatch, every run ends on the code whose output lies just
below mid-rail.

| d | Final code | Residual (mV) |
|---|---|---|
| 0.66 % | 18 | -8.36 |
| 0.68 % | 18 | -2.85 |
| 0.70 % | 17 | -11.19 |
| 0.72 % | 17 | -5.68 |
| 0.74 % | 17 | -0.17 |
| 0.76 % | 16 | -8.69 |
| 0.78 % | 16 | -3.18 |

## End codes at ff_hot

benches/end_codes.sp reads the output at codes 0, 1, 62 and 63, where every slice but one is parked and their
leakage shows most.

| Corner | d | Output at code 0 (mV) | Output at code 63 (mV) | Step 0 to 1 (mV) | Step 62 to 63 (mV) |
|---|---|---|---|---|---|
| tt | -1 % | -644.7 | 149.7 | 12.22 | 13.01 |
| tt | 0 | -396.8 | 405.7 | 12.34 | 13.14 |
| tt | +1 % | -148.9 | 661.6 | 12.47 | 13.27 |
| ff_hot | -1 % | -581.0 | 134.7 | 11.01 | 11.72 |
| ff_hot | 0 | -357.3 | 365.6 | 11.12 | 11.84 |
| ff_hot | +1 % | -133.6 | 596.5 | 11.23 | 11.96 |

The end steps stay within the 10 to 15 mV of the code-step rows at both corners.

## Node range during calibration at ss_cold

benches/node_range.sp runs the calibrate fixture at ss_cold without mismatch and reads how far node A and
node B move from vmid, from en on and from the first decision on (`signoff sim benches/records.toml
node_range --corner ss_cold --at imbalance=-0.01,0.0,0.007,0.01`).

| d | Node A from en (mV) | Node B from en (mV) | Node A from the first decision (mV) | Node B from the first decision (mV) |
|---|---|---|---|---|
| -1 % | -539.3 to +663.2 | -540.7 to +660.5 | -57.8 to +117.8 | -57.8 to +116.6 |
| 0 | -539.3 to +663.9 | -540.7 to +659.9 | -56.6 to +104.0 | -56.8 to +105.3 |
| +0.7 % | -539.3 to +664.3 | -540.7 to +659.5 | -61.0 to +128.3 | -60.1 to +126.2 |
| +1 % | -539.3 to +664.5 | -540.7 to +659.3 | -59.5 to +118.1 | -58.3 to +117.2 |

The wide swings belong to the first microseconds after en, while the loops come up. From the first decision
on, both nodes stay within vmid - 61 mV and vmid + 128 mV, inside the range in which both op-amps keep 80 dB
at ss_cold. This run used the calibrate fixture that drove the mode and code pins from behavioural sources,
which changes their speed but not their levels.

## Supply current with en low

benches/power_down.sp calibrates at d = 0, lowers en at 45 us with the clock still running, and averages the
IP's vdd pin current from 5 us to 15 us after en fell (`signoff sim benches/records.toml power_down`). The hold
mode powers the analog down through the same enable, so the hold current row reads the same current. Every run
in this and the next three sections is on the chain as signed off, with the drawn core extracted.

| Corner | Commit 45af4cf (uA) | Comparator output and arm discharge (uA) | With OA1's mirror pull-down and inverters (uA) |
|---|---|---|---|
| tt | 0.497 | 0.293 | 0.048 |
| ss_cold | 0.473 | 0.248 | 0.042 |
| ff_hot | 1.023 | 0.760 | 0.353 |

At tt and ss_cold almost all of the first column was a tail of the power-down, not leakage. The arms and the
string discharged only through RF into OA2's parked output, with a time constant near 7 us, and OA1's Miller
capacitor pulled that tail out of vdd through the pull-up that parks gp. OA1's mirror gate, about 40 pF of
gates with no pull-down, drained through its own diode for tens of microseconds while the output half of the
mirror drew current from gp. Both tails now end within about 1 us of en falling.

The static current with en low comes from an operating point with the clock low, split by a zero-volt source in
each block's supply (a copy of the run decks under build/breakdown, not a bench). At ff_hot it fell from 490 nA
to 290 nA:

| Block and device at ff_hot, en low | Commit 45af4cf (nA) | Now (nA) |
|---|---|---|
| bias_mirror XMPT, pfet_01v8 4/0.15 of the iref transmission gate, into the iref pin | 145.0 | 145.0 |
| bias_mirror XMBR and XMCBR, lvt bridge mirror and cascode 200 um each, into the bridge pin | 118.0 | 118.0 |
| bias_mirror XMCP, lvt 10/1 into the parked cascode-bias node | 12.1 | 12.1 |
| bias_mirror XMO1 and XMCO1 into OA1's parked bias input | 5.9 | 5.9 |
| comparator XM40, output PMOS with out held low | 95.3 | 0.0 |
| oa1_core MS4 and M31, inverter PMOS with their outputs held low | 104.5 | 0.0 |
| every other block | 8.2 | 8.5 |
| total | 489.9 | 290.3 |

At tt the static current is 2.9 nA and at ss_cold 1.4 nA, so there the 42 to 48 nA that remain in the window are
the last of the tails and the clock's kit buffer.

## Slice sink current in both configurations

benches/slice_sink.sp holds one slice's tap at mid-rail with its driver parked and gn from OA1's own bias
diode at 5 uA. It runs in signoff/pranull.toml (slice fingers merged) and in benches/oa1_records.toml, which
includes signoff/oa1.toml (the slice's 62 extracted fingers as drawn).

| Corner | Merged as one w=56 device (uA) | Merged at w=1 with mult=56 (uA) | Extracted fingers (uA) |
|---|---|---|---|
| tt | 146.40 | 146.40 | 146.40 |
| ss_cold | 150.11 | 143.50 | 143.50 |
| ff_hot | 143.06 | 148.75 | 148.75 |

The kit shifts each device's threshold at a corner by its own width, so the wide merged device was 4.6 % off
its fingers at ss_cold and 3.8 % at ff_hot. scripts/merge_fingers.py now writes each merged device at its
finger width with mult and m.

## Saturation margins at ss_cold

benches/bias_margin.sp finds the null code at d = 0 by the calibration's search and prints Vds - Vdsat of each bias leg (`signoff sim benches/records.toml bias_margin --schematic
--corner ss_cold`). A stack of equal gates is read at its drain end. The deck reads devices by their schematic
names, so it must run with --schematic, and it stops with an error on the extracted cells. Before the headroom redesign
these legs were under 100 mV:

| Leg | Device | Margin before (mV) | Margin now (mV) |
|---|---|---|---|
| OA2 mirror | oa2 XM12, XM13 | 23.6, 24.4 | 146.5, 147.5 |
| OA1 fold reference sink | oa1_core XM21 | 40.5 | 133.1 |
| OA1 mirror stacks, drain end | oa1_core XM16, XM12 | 69.7, 72.2 | 118.6, 120.0 |
| OA1 folding source stacks, drain end | oa1_core XM5, XM7 | 83.2, 85.7 | 152.9, 154.4 |

The lowest leg is now OA1's mirror XM16 at 118.6 mV, and every other leg of oa1_core, oa2 and bias_mirror has
133 mV or more (the run on the code of commit 9ef13ad, null code 31, output 8.6 mV below vmid). OA2's start-up sense pair (XM25, XM26) compares two currents and rests at a rail, so it is left out.

## Model records

`make model-records` runs the model bench (`signoff sim signoff/pranull.toml model`) at tt, ss_cold and ff_hot,
six calibrations without mismatch at tt and ff_hot (d = -1 %, 0 and +1 %) and the seven at ss_cold near code
boundaries, and then model/records.py on the results. The tables below are that script's output from a run
on the code of commit c6956d8, with the chain as signed off (drawn core extracted, the rest from schematics). The model runs without mismatch use the systematic offsets that the bench measured; the draws add
the spreads from its own 30 seeds and the decision noise.

Residual against d in 0.01 % steps from -1 % to +1 %, 201 imbalances at each corner. No step misses the limit.

| Corner | Worst without mismatch (mV) | at d | Worst 99.73rd percentile of 2,000 draws (mV) | at d | Steps over 25 mV |
|---|---|---|---|---|---|
| tt | -12.76 | -0.37 % | 17.85 | +0.09 % | 0 |
| ss_cold | -13.96 | -0.37 % | 18.94 | -0.70 % | 0 |
| ff_hot | -11.87 | -0.02 % | 17.33 | +0.15 % | 0 |

Full linearity of the model's output at the d = 0 null code, over d = -2 % to +2 % in 0.01 % steps. The law
is linear in d at a fixed code, so only OA2's gain against its output bends it.

| Corner | Code of the d = 0 null | Nonlinearity (% of span) |
|---|---|---|
| tt | 31 | 0.00028 |
| ss_cold | 31 | 0.00078 |
| ff_hot | 31 | 0.00026 |

Yield over 100,000 draws at each corner, d uniform in -1 % to +1 %.

| Corner | Within 25 mV (%) | Within 15 mV (%) | 99.73rd percentile (mV) | Largest (mV) |
|---|---|---|---|---|
| tt | 100.000 | 98.458 | 16.80 | 19.87 |
| ss_cold | 100.000 | 96.759 | 17.75 | 20.92 |
| ff_hot | 100.000 | 99.071 | 16.26 | 21.05 |

The model beside the whole chain's calibrations at the same d, all without mismatch. The model ends on the
transistors' code in all 13 runs and its residual lies within 0.14 mV of theirs. The last column is the
model's range at that d once mismatch and decision noise are drawn.

| Corner | d | Transistors: code, residual (mV) | Model without mismatch: code, residual (mV) | Model with draws, 0.135 to 99.865 % (mV) |
|---|---|---|---|---|
| tt | -1.00 % | 51, -5.90 | 51, -5.79 | -16.76 to 5.16 |
| tt | 0 | 31, -8.67 | 31, -8.62 | -17.54 to 4.05 |
| tt | +1.00 % | 11, -11.39 | 11, -11.33 | -17.38 to 4.06 |
| ss_cold | +0.66 % | 18, -9.06 | 18, -8.93 | -18.38 to 5.19 |
| ss_cold | +0.68 % | 18, -3.54 | 18, -3.42 | -17.85 to 4.77 |
| ss_cold | +0.70 % | 17, -11.87 | 17, -11.84 | -17.79 to 4.73 |
| ss_cold | +0.72 % | 17, -6.36 | 17, -6.34 | -18.12 to 4.15 |
| ss_cold | +0.74 % | 17, -0.85 | 17, -0.83 | -18.20 to 3.96 |
| ss_cold | +0.76 % | 16, -9.39 | 16, -9.25 | -18.31 to 4.48 |
| ss_cold | +0.78 % | 16, -3.88 | 16, -3.75 | -18.30 to 4.97 |
| ff_hot | -1.00 % | 51, -5.31 | 51, -5.11 | -16.65 to 3.91 |
| ff_hot | 0 | 31, -7.44 | 31, -7.32 | -17.22 to 4.48 |
| ff_hot | +1.00 % | 11, -9.54 | 11, -9.55 | -17.01 to 5.27 |

The CI rows' calibrations run with mismatch samples, whose offsets the model cannot know, so they are not
paired here. Their residuals (-14.75 to -0.57 mV over 45 runs) lie inside the model's ranges above.
