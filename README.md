# Pranull

Pranull is a resistive-bridge readout front end on SKY130 that zeroes itself at power-up. It is meant for a
wearable or disposable pressure sensor whose piezoresistive bridge is zeroed at rest before each use. The bridge
is read in current mode: a cascoded PMOS mirror drives I0 = 100 uA into the bridge top, both 4 kOhm arms end in
op-amp virtual grounds at mid-rail, OA1 with the string R01/R02 forms a current negative impedance converter
(INIC) that pulls alpha times the arm-A current out of node B, and the transimpedance stage OA2 with
RF = 250 kOhm carries only the difference. A six-bit binary search moves alpha in 0.1 % steps, by moving OA1's
force point along a 64-tap segment, until a clocked comparator sees the output cross mid-rail.

```
 iref -> bias_mirror --I0--> bridge top                     +------ tia_feedback (RF, CF) --------+
             | ib_oa1 ib_oa2 ib_cmp  |                      |                                     |
             |              RA = R(1-d)   RB = R(1+d)       |                                     |
             |                   |             |            |                                     |
  vmid ->(+) OA1 (-)<------- node A          node B ------->(-) OA2 (+)<------ node A     OA2 out +--> vout
             |                   |             |
        gp, gn lines        ratio_pair and trim_segment:
             |              node A -- R01 body -- [tap 0 ... tap 63] -- R02 body -- node B
       steer_tree (63 steer_demux) --> 64 output_slice, slice k drains into tap k
             ^ sel[5:0], selb[5:0] from kit inverters
  clk -> comparator (vout against vmid) --> pranull_cal (SystemVerilog in d_cosim) --> code[5:0]
                                                  hold, idle ->|             |-> done, fault
                         bias_mirror <-- analog enable, shift_up, shift_down (half-step Ih to node A, node B or vmid)
```

The simulation top level `pranull` joins the calibration logic, run in d_cosim, to the analog pins. Each
XSPICE dac_bridge output reaches its kit buffer through an ideal unity follower, which keeps the bridge's
output from slowing the transient. The bridges and followers belong to this simulation interface, not to the
IP, whose pins are those of the table below.

The output follows Vout - Vmid = RF (I0/2) [alpha (1+d) - (1-d)], so the output rises with the code and the
null lies at alpha = (1-d)/(1+d). One code step moves the output by about 12.5 mV at typical.

## Results

OA1's first stage, the 64 output slices, OA2, RF with CF and R01 with R02 are drawn in Magic (layout/), and
every whole-chain row simulates their extracted netlists (the slices with their parallel fingers merged by
scripts/merge_fingers.py). The bias mirror, steering tree, trim segment and comparator are simulated from their
schematics, with the estimated loads of the long nets between blocks and the poly bodies' substrate capacitance.
Each figure below is from the CI run of commit de63557 (`.ci/run` on a fresh clone) unless its row names another
run; the Pranull datasheet (Specification rows, Modes, Model and Drawn blocks) tabulates every corner. Rows
marked "project" are this design's own, beyond the specification.

| Figure | Limit | Result | Run (configuration, bench, corner) |
|---|---|---|---|
| Residual offset after calibration, d = -1 % to +1 %, 5 samples | 25 mV | 7.96 mV worst (ss_cold), rounded to the nearest step | signoff/pranull.toml, calibrate, each corner |
| Residual offset with rounding (project) | 12 mV | 7.96 mV | the same calibrate runs |
| Calibration time after en | 40 us | 34.8 us | signoff/pranull.toml, calibrate, every corner |
| Start-up error at the first decision (project) | 1 mV | 0.42 mV | signoff/pranull.toml, startup, ff_hot |
| Code step within vmid +/- 0.5 V | 10 to 15 mV | 12.34 to 13.14 mV | signoff/pranull.toml, sweep, tt |
| Nonlinearity over +/-2 % dR/R | 0.1 % FS | 0.0005 % FS | signoff/pranull.toml, linearity, ss_cold |
| Phase margin, OA1 and OA2, each loop broken by double injection | 55 deg | 72.4 and 89.3 deg | signoff/pranull.toml, stability, ss_cold and ff_hot |
| OA1 phase margin at ss, 1.62 V, -20 C, low passives, codes 0, 32 and 63 (project, recorded) | 55 deg | 66.7 deg | benches/records.toml, stability, ss_cold_low_passives (`signoff sim` on commit de63557) |
| Output noise, 1 Hz to 1 kHz | 150 uV | 110.2 uV | signoff/pranull.toml, noise, ff_hot |
| Offset drift, -20 C to 85 C | 30 mV | 2.17 mV | signoff/pranull.toml, drift, tt |
| Supply current, vdd pin | 700 uA | 333.7 uA | signoff/pranull.toml, supply, tt |
| OA1 and OA2 open-loop gain | 80 dB | 90.6 and 110.5 dB | signoff/pranull.toml, oa1_open_loop and oa2_open_loop, ss_cold |
| OA1, OA2 and comparator offset sigma, 30 samples | 0.3, 0.3, 3 mV | 0.245, 0.225, 1.13 mV | signoff/pranull.toml, offset benches, ss_cold and ff_hot |
| Logic bench and flow | no failure, no negative slack | 3843 checks, 0 failures; 0.123 ns hold slack | signoff/pranull.toml, logic and flow |
| Drawn blocks: DRC, LVS, extraction and phase margin | 55 deg | all pass; OA1 72.9 deg at ss_cold, OA2 88.7 deg at ff_hot | signoff/oa1.toml, oa2.toml, tia_feedback.toml, ratio_pair.toml, stability |
| Model against the transistor code sweep | 10 mV | 0.46 mV | signoff/pranull.toml, model, ff_hot |
| Residual predicted by the model with rounding, 99.73rd percentile of 10,000 draws | 25 mV, and 12 mV (project) | 11.43 mV | signoff/pranull.toml, model, tt |
| Model against calibrations without mismatch at d = -1 %, 0, +1 % (project) | 1 mV, 0 codes | 0.16 mV, 0 codes | signoff/pranull.toml, model, tt |
| Re-zero window, both shifts in code steps (project) | 1.01 to 1.15 | 1.072 to 1.081 | signoff/pranull.toml, shift, each corner |
| Residual 40 us after d steps by +0.2 % while idle (project) | 12 mV | 4.39 mV | signoff/pranull.toml, idle, ss_cold |
| Code changes over 20 us of still re-zero checks (project) | 0 | 2 at ss_cold, unmet; 0 at tt and ff_hot | signoff/pranull.toml, idle, each corner |
| vdd current while held (project) | 1 uA | 0.239 uA | signoff/pranull.toml, hold, ff_hot |
| Output after a hold against before it (project) | 1 mV | 0.13 mV | signoff/pranull.toml, hold, ff_hot |
| Range fault: broken sensors keep one sign over the code range; flag with arm A open; no flag in range (project) | 0; high; low | 0 cases; high at edge 40.5; low in all 45 runs | signoff/pranull.toml, fault_ends (each corner), calibrate |

The stretch rows (15 mV residual, 80 uV noise) are printed and gate nothing. The residual stretch is met on
the transistors, and the noise stretch is not. signoff/pending, which CI prints, lists what is still open: the
re-zero's still-check row, whose half-step shifts settle too slowly for a decision 0.5 us after each change
(Pranull datasheet, Modes), and two layout findings of the design review (OA2's pair source bars, and R01 and
R02 strips one for one).

## Quick start

Build everything and calibrate once at typical with the sensor 0.5 % out of balance:

```
make calibrate
```

It prints the final code (`final_code`), the residual output offset read 5 us after `done`
(`residual_mv`, with its sign in `residual_signed_mv`) and the time from `en` to `done` (`cal_time_us`).

Run the model at typical, which prints each of its parameters, the agreement with a transistor code sweep, the
predicted residual of the rounding search, and the re-zero and fault figures:

```
signoff sim signoff/pranull.toml model --corner tt
```

`make model-records` repeats the model's longer runs (residual against d in fine steps, full linearity and
yield at each corner, Pranull recorded runs), and `make plots` redraws the datasheet's curves.

Run the tests, which is what CI runs:

```
make test
```

This runs the model's tests, builds the leaf-cell netlists, the generated arrays, the layouts and the d_cosim
library, runs `signoff run` on every configuration in signoff/, prints signoff/pending and ends with a `passed,
failed` line. On the 8-core machine, `.ci/run` on a fresh clone of commit de63557 took 113.8 minutes of wall
time, over the 30-minute aim and over an hour, and ended with every configuration passed or open (`signoff: 5
passed, 0 failed`; pranull is SIGNOFF OPEN, failing only rezero_still, which signoff/pending lists). For its
first ten minutes, `signoff sim` runs of the stability bench with mismatch (Pranull recorded runs, Loop margins
at the crossings) shared six of the eight cores, and one calibrate run shared a core for five minutes later on.
The whole-chain configuration takes most of the time: its spec rows took 72 minutes (45 calibration and 45
start-up runs, the model bench at three corners, the idle and hold transients at three corners) and its planted
faults 24 minutes, of which the segment fault reruns the model bench at three corners. Each stability run is
four AC analyses of the whole chain, two for each loop's double injection; oa1's three, under that shared load,
took 10 minutes. The summed run times of the whole-chain benches were 11,945 s for start-up, 9,868 s for
calibrate, 3,378 s for the model bench, 1,762 s for the code sweep (one run), 1,471 s for idle and 981 s for
hold.

## What you need

- `signoff`, the project's sign-off command, installed on the machine. Only a run whose last line is
  SIGNOFF PASS is signed off. The project ends SIGNOFF OPEN while signoff/pending lists open items.
- The sky130A PDK under `$PDK_ROOT` (default /opt/pdk), xschem, ngspice 45 with `vlnggen`, Verilator,
  Icarus Verilog, Magic, Netgen, KLayout and OpenROAD-flow-scripts in `$FLOW_HOME`.
- make, python3, pip and patch, which `.ci/run` installs as Debian packages, and numpy 2.4.6 for the model,
  which it installs with pip. `make plots` also needs matplotlib. `.ci/run` checks for the rest.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V; vss is the simulation ground |
| vmid | input | mid-rail from the bench (vdd/2 through its source impedance) |
| iref | input | 10 uA reference sunk by the bench, which must keep sinking it down to 0.2 V; from the first decision on the pin sits at 0.72 V or more (ss_cold), while during the first microseconds after en it can dip below 0.2 V |
| en | input | low: bias off, slices parked, logic reset; rising: power-up and calibration |
| clk | input | 1 MHz; the comparator decides on rising edges |
| mode | input | sampled when en rises; 1 calibrates, 0 applies code_in |
| code_in[5:0] | input | code on pins (mode 0) |
| bridge, arm_a, arm_b | analog | bridge top, node A, node B; at most 3 pF on each beyond the IP's own wiring |
| vout | output | transimpedance output |
| code[5:0], done | output | applied code; done rises on the falling edge after rising edge 35 (mode 1) or 10 (mode 0), and falls while held; vout still settles when done rises, since the final code and the move of Ih to vmid come on that edge: read it 5 us after done, where the residual rows read it |
| hold | input | high: the analog powers down and the code is kept; falling: the analog restarts with the kept code |
| idle | input | high after done in mode 1, with the sensor at rest: background re-zero |
| fault | output | the null lies outside the trim range; cleared by en low |

## Calibration sequence

Code 32 is applied from en. Counting rising clock edges after en, the comparator decides on edges 10, 15, 20,
25, 30 and 35 (bits 5 to 0). The logic samples the decision on the next falling edge, clears the trial bit when
the output was above mid-rail, and applies the next trial code on that edge. done rises on the falling edge
after edge 35, at most 35.5 us after en, and the code then holds while en stays high. During every decision
a half-step current (Ih, about I0/3680) flows into node B and moves the output down by half a step, so the
search keeps the code nearest the null and the residual lies within about half a step of vmid. Ih is steered
to vmid at done. vout still settles when done rises, since the final code and the move of Ih to vmid come on
that edge; read it 5 us after done, where the residual rows read it. Every calibration run starts with vdd
ramping from zero, and en rises once vdd is final.

## Modes

Three modes and a fault flag go beyond the start-up calibration. The Pranull datasheet (Modes) gives their
sequences and figures.

- Re-zero while idle: with idle high after done in mode 1, the logic checks the zero with two decisions on
  consecutive clock edges, the first with the output moved down by Ih and the second with it moved up. The code
  moves one step when two checks in a row ask for it, so a zero that drifts while the sensor rests is followed
  at one code per 8 us.
- Hold: hold high powers the analog down as en low does, while the logic keeps its code. When hold falls, the
  analog restarts with the kept code and done rises 10 rising edges later.
- Range fault: fault rises 0.5 us after edge 40 when the search ended on code 0 or 63 and one more decision
  there finds the null more than half a step beyond it (an arm open or shorted, or an imbalance beyond about
  1.55 %), and when a re-zero step is asked past an end.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bias_mirror, oa1_core, output_slice, steer_demux, ratio_pair, trim_segment, oa2, tia_feedback, comparator |
| layout/ | Magic scripts of the drawn blocks: oa1_core, output_slice, oa2, tia_feedback and ratio_pair (`make layout` writes the GDS into build/layout) |
| spice/ | `pranull_analog` and `pranull` (hand-written), the slice array and steering tree (written by scripts/gen_arrays.py), the estimated wire loads between blocks and the poly body loads |
| rtl/ | calibration logic `pranull_cal` and its d_cosim wrapper |
| benches/ | ngspice benches of the specification's rows, and runs outside the rows (benches/records.toml) |
| signoff/ | sign-off configurations (the whole chain, and one of kind analog for each drawn block), the locked limits and the pending list |
| flow/, scripts/ | stock OpenROAD flow for the logic; array and segment generators, the layout plot and the finger merge of the extracted slice |
| model/ | the Python model (pranull.py), its bench with the block decks it runs (bench.py, decks/) and its records (records.py) |
| tests/ | logic testbench, model tests and planted faults |
| doc/ | datasheet, design review, design notes, recorded runs |

xschem/trim_segment.sch is written by scripts/gen_segment.py, and spice/slice_array.spice and
spice/steer_tree.spice by scripts/gen_arrays.py; `make` writes them again from their scripts.
