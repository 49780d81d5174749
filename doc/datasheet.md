# Pranull datasheet

Pranull reads a piezoresistive pressure bridge in current mode and trims its own zero at power-up. A cascoded
PMOS mirror drives I0 = 100 uA into the bridge top, and both 4 kOhm arms end in op-amp virtual grounds at
mid-rail. OA1 with the resistor string R01/R02 is a current negative impedance converter (INIC) that pulls
alpha times the arm A current out of node B, so the transimpedance stage OA2 with RF = 250 kOhm carries only
the difference. After en rises, a six-bit binary search moves alpha in 0.1 % steps until a clocked comparator
sees the output cross mid-rail. The output then follows

    vout - vmid = RF (I0/2) [alpha(k) (1 + d) - (1 - d)]

where d is the arm imbalance and k the code, so the output rises with the code and one code step moves it by
about 12.7 mV at tt. The IP is transistor-level on SKY130. OA1's first stage (oa1_core), the 64 output slices,
OA2, RF with CF (tia_feedback) and R01 with R02 (ratio_pair) are drawn, and every whole-chain row simulates
their extracted netlists. The bias mirror, the steering tree, the trim segment and the comparator are
simulated from their xschem schematics, with junction areas, the estimated loads of the long nets between
blocks (spice/wire_loads.spice) and the poly bodies' substrate capacitance (spice/poly_loads.spice).

## Operating conditions

| Parameter | Range |
|---|---|
| Supply vdd | 1.62 V to 1.98 V |
| Temperature | -20 C to 85 C |
| Reference into iref | 10 uA, sunk by a source that keeps its current down to 0.2 V on the pin |
| vmid | vdd/2, through about 1 kOhm of source impedance |
| Clock | 1 MHz, rail to rail |
| Bridge | two 4 kOhm arms, imbalance d within -1 % to +1 % at calibration |
| Capacitance on bridge, arm_a and arm_b | at most 3 pF on each pin beyond the IP's own wiring, for OA1's 55 degrees of phase margin (Loops and noise) |
| Full scale after calibration | +/-2 % dR/R, +/-0.5 V at the output |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V; vss is the simulation ground |
| vmid | input | mid-rail reference, vdd/2 |
| iref | input | 10 uA reference. From the first decision on the pin sits at 0.72 V or more; during the first microseconds after en it can dip below 0.2 V |
| en | input | low: bias off, slices parked, logic reset; rising: power-up and calibration |
| clk | input | 1 MHz; the comparator decides on rising edges |
| mode | input | sampled when en rises; 1 calibrates, 0 applies code_in |
| code_in[5:0] | input | code on pins (mode 0) |
| bridge, arm_a, arm_b | analog | bridge top, node A, node B; at most 3 pF on each beyond the IP's own wiring (Operating conditions) |
| vout | output | transimpedance output |
| code[5:0], done | output | applied code; done rises on the falling edge after rising edge 35 (mode 1) or 10 (mode 0), and falls while held; vout still settles when done rises, since the final code and the move of Ih to vmid come on that edge: read it 5 us after done, where the residual rows read it |
| hold | input | high: analog powered down, code kept; falling: restart with the kept code (Modes) |
| idle | input | high after done in mode 1, sensor at rest: background re-zero (Modes) |
| fault | output | the null lies outside the trim range; en low clears it (Modes) |

## Calibration sequence

Apply vdd, then raise en with mode high. Code 32 is applied from en, and the bias and both loops start while
the clock counts nine rising edges. The comparator decides on rising edges 10, 15, 20, 25, 30 and 35 after en
(bits 5 to 0), so each trial code settles for 4.5 us. The logic samples each decision on the next falling
edge, clears the trial bit when the output was above mid-rail, and applies the next trial code on that edge.
done rises on the falling edge after edge 35, at most 35.5 us after en, and the code then holds while en stays
high. vout still settles when done rises, since the final code and the move of Ih to vmid come on that edge;
read it 5 us after done, where the residual rows read it. Every decision is taken with the output moved half a step down (Modes, Rounding), so the search keeps the
code nearest the null and the residual offset lies within about half a step of vmid.

The figure below is a calibration at tt with the sensor 0.5 % out of balance, without mismatch, which ends on
code 22 with +3.05 mV of residual (`make calibrate` on the circuits of commit de63557). Without the rounding it
would have kept code 21, 9.6 mV below vmid.

![Start-up calibration at tt](calibration.png)

The code sweep with the code on pins shows the transfer that the search walks along at each corner. The shaded
band is the +/-0.5 V window in which the code-step rows and the model's agreement are judged.

![Output against code at tt, ss_cold and ff_hot](code_sweep.png)

## Modes

The logic has three modes beyond the start-up calibration, and a fault flag. Each uses the half-step current
Ih, a copy of the reference (I0/3680, 27 nA at tt) that the bias mirror makes and that two logic controls
steer into node B (output moved down by RF Ih, half a step), into node A (moved up by RF alpha Ih) or into
vmid (no shift). Ih switches carry only Ih, and both sides of every switch sit near mid-rail.

| Control | Logic output | Meaning |
|---|---|---|
| shift_down | register | Ih into node B |
| shift_up | register | Ih into node A |
| neither | | Ih into vmid |
| analog enable | en and not held | the analog blocks' enable, lowered only on a falling clock edge |

### Rounding

During every decision of the search Ih flows into node B, so the comparator sees the output half a step
lower. The search then keeps the code nearest the null instead of the last one below it, and at done Ih moves
to vmid and the output returns by half a step before the residual is read.

### Re-zero while idle

Raise idle after done in mode 1, while the sensor is at rest. The logic then checks the zero continuously:

1. Ih into node B on a falling edge, decision on the next rising edge.
2. Ih into node A on the next falling edge, decision on the following rising edge.
3. Both decisions above mid-rail ask for one step down, both below for one step up.
4. The code moves only when two checks in a row ask for the same step. The step is applied two falling edges
   after the second check ends, and the next check starts two falling edges after the step, so one check
   takes 2 us and one move 8 us.

The window of a check, the two shifts together, is 1.07 to 1.08 code steps wide at every corner once the shifts
have settled (shift bench). Each shift settles with a time constant of about 0.45 us, though, and a decision
comes 0.5 us after its shift changes, so at the decisions the window is only about 0.6 of a step. A still null
near a window edge can then move the code and move it back: the idle bench at ss_cold moved the code twice in
20 us of still checks (0 at tt and ff_hot), which misses the project's row of no change (Pranull signoff/pending).
A step asked past code 0 or 63 is not made and raises fault. idle and hold
reach the logic through two flops, and a check that either interrupts is dropped before it moves the code.
The code no longer changes from the second falling clock edge after idle falls. While idle is high the
output carries the checks' shifts (a half step either way, each 1 us), so lower idle before you read the
output.

### Hold

Raise hold to power the analog down while the logic keeps its code, for instance between samples of a
wearable. The logic lowers its analog enable on the third falling edge after hold rises, drops any decision
or check in progress, and lowers done. When hold falls, the analog restarts on the third falling edge after
it, with the kept code, and done rises 10 rising edges later, 12.8 us after hold falls. A hold during the
search stops it, and the search restarts from code 32 when hold falls. The comparator forces its output low
while it is off, and no decision taken before edge 10 after a restart is used. Keep hold low when en rises,
since the logic reads hold only once its reset has been released.

### Range fault

fault rises when the null lies beyond the trim range. A search that ends on code 0 or 63 has never compared
that code itself, so the logic decides once more there at edge 40, with the shift away from the range, and
raises fault 0.5 us after edge 40 only if the null lies more than half a step beyond the end. A re-zero step
asked past an end also raises it, and en low clears it. Mode 0 never raises it.

| Sensor | Ends on | Output at that end |
|---|---|---|
| arm A open | code 63 | about 0.9 V below vmid |
| arm B open, or arm A shorted | code 0 | about 0.9 V above vmid |
| d beyond the trim window (about 1.55 %) | the nearer end | beyond half a step |
| no bridge current | anywhere | offsets alone |

With no bridge current (the bridge top open) the output holds only the offsets (sigma about 24 mV), which no
code moves, and the search ends at an end only when they exceed the comparator's resolution. About one part in
eight then ends mid-range without a fault, so this case is not always flagged.

### Mode figures

Every figure is from the CI run of commit de63557, without mismatch unless the row says otherwise. The idle bench
calibrates at d = 0, raises idle at 44 us, steps d to +0.2 % at 64 us through a bench switch in the sensor,
lowers idle at 100 us and reads the residual at 104 us. The hold bench calibrates at d = 0 and holds from 48 us
to 64 us.

| Row (project) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Re-zero window, both shifts in code steps (shift bench) | 1.01 to 1.15 | 1.081 | 1.072 | 1.073 |
| Residual 40 us after the step of d, with the code moved by 4 (idle bench) | at most 12 mV | 3.98 mV | 4.39 mV | 3.82 mV |
| Code changes over 20 us of still checks (idle bench) | 0 | 0 | 2, unmet | 0 |
| vdd current while held, 5 us to 15 us after hold rises (hold bench) | at most 1 uA | 0.087 uA | 0.135 uA | 0.239 uA |
| Output after done rises again, against before the hold (hold bench) | at most 1 mV | 0.05 mV | 0.03 mV | 0.13 mV |
| Cases of arm A open, arm B open and d = +/-4 % whose output changes sign from code 0 to 63 (fault_ends) | 0 | 0 | 0 | 0 |
| fault 0.5 us after edge 40 with arm A open (calibrate) | high | high | | |
| fault after every calibration at d = -1 %, 0 and +1 %, 5 samples (calibrate) | low | low | low | low |

With arm B open, or arm A open, the output sits 0.8 to 1.0 V from vmid at both end codes, and with d = +4 % or
-4 % it stays 0.54 to 0.68 V beyond vmid at the nearer end (fault_ends). The hold current falls from 1.02 uA at
ff_hot before this design: the bias mirror's input gate PMOS (8/0.35 instead of 4/0.15) and two inverter PMOS
devices in OA1 (1/0.35) no longer leak, the comparator's output PMOS is 2/0.35, and node B and OA1's mirror gate
are pulled to vss while the analog is off, which ends a tail of tens of microseconds.

The re-zero after the step at tt, with the code, idle, and the checks' half-step shifts on the output:

![Re-zero while idle at tt](rezero.png)

## Specification rows

Every figure below is from the CI run of commit de63557 (`.ci/run` on a fresh clone, which runs `signoff run`
on every configuration in signoff/), read from its spec/table.md and run logs. Worst is over the corners
named, and over 5 or 30 mismatch samples where the row asks for them. Corners: tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -20 C, high resistance and capacitance) and ff_hot (ff, 1.98 V, 85 C, low resistance and capacitance).
"Extracted core" means the drawn blocks from their extracted netlists and the rest from schematics, which
signoff prints as "met on the schematic". Project rows are this design's own, beyond the specification.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Residual output offset after calibration, d = -1 % to +1 %, mismatch | at most 25 mV | 7.96 mV | ss_cold, d = 0, sample 4 | extracted core | met (stretch of 15 met) |
| Residual with rounding, the same runs | at most 12 mV | 7.96 mV | ss_cold, d = 0, sample 4 | extracted core | met (project row) |
| Calibration done after en, 1 MHz clock | at most 40 us | 34.80 us | every run | extracted core | met |
| Start-up over by edge 10, code 32 on the pins | at most 1 mV | 0.42 mV | ff_hot, d = +1 %, sample 1 | extracted core | met (project row) |
| Nonlinearity over +/-2 % dR/R, share of full scale | at most 0.1 % | 0.00045 % | ss_cold | extracted core | met |
| Smallest signed code step within vmid +/- 0.5 V | at least 10 mV | 12.34 mV | tt | extracted core | met |
| Largest signed code step within vmid +/- 0.5 V | at most 15 mV | 13.14 mV | tt | extracted core | met |
| Phase margin of OA1 in the INIC loop | at least 55 deg | 72.4 deg | ss_cold | extracted core | met |
| Phase margin of OA2 in the transimpedance loop | at least 55 deg | 89.3 deg | ff_hot | extracted core | met |
| Output noise 1 Hz to 1 kHz, .noise | at most 150 uV | 110.2 uV | ff_hot | extracted core | met (stretch of 80 missed) |
| Offset drift -20 C to 85 C, code held from 27 C, mismatch | at most 30 mV | 2.17 mV | tt, sample 5 | extracted core | met |
| Supply current after calibration, vdd pin alone | at most 700 uA | 333.7 uA | tt | extracted core | met |
| OA1 open-loop gain, taps 0, 31 and 63 | at least 80 dB | 90.6 dB | ss_cold | extracted core | met |
| OA2 open-loop gain, output at vmid and vmid +/- 0.5 V | at least 80 dB | 110.5 dB | ss_cold | extracted core | met |
| OA1 offset sigma, 30 samples | at most 0.3 mV | 0.245 mV | ss_cold | extracted core | met |
| OA2 offset sigma, 30 samples | at most 0.3 mV | 0.225 mV | ff_hot | extracted core | met |
| Comparator offset sigma, 30 samples | at most 3 mV | 1.13 mV | ff_hot | schematic | met |
| Lowest iref pin voltage from the first decision to the residual read | at least 0.2 V | 0.722 V | ss_cold, d = -1 %, sample 1 | extracted core | met (project row) |
| Model against transistors, code sweep within vmid +/- 0.5 V at d = -1 %, 0, +1 % | at most 10 mV | 0.46 mV | ff_hot | model and extracted core | met |
| Residual predicted by the model, 99.73rd percentile of 10,000 draws, with rounding | at most 25 mV, and 12 mV | 11.43 mV | tt | model | met (12 mV is a project row) |
| Model against calibrations without mismatch at tt, residual and final code | at most 1 mV, 0 codes | 0.16 mV, 0 | tt | model and extracted core | met (project rows) |
| Calibration logic bench, failures | at most 0 | 0 | Icarus | logic | met |
| Calibration logic bench, checks | at least 64 | 3843 | Icarus | logic | met |
| Logic after the stock flow, setup slack | at least 0 ns | 296.4 ns | slow corner | flow | met |
| Logic after the stock flow, hold slack | at least 0 ns | 0.123 ns | fast corner | flow | met |
| Logic after the stock flow, route violations | at most 0 | 0 | | flow | met |

The rows of the modes are in the Modes section above. The worst figures of the main rows at each corner:

| Corner | Residual (mV) | Start-up error (mV) | Output noise (uV rms) | Model agreement (mV) | Model residual (mV) |
|---|---|---|---|---|---|
| tt | 6.85 | 0.27 | 106.1 | 0.23 | 11.43 |
| ss_cold | 7.96 | 0.25 | 101.4 | 0.22 | 11.31 |
| ff_hot | 4.83 | 0.42 | 110.2 | 0.46 | 11.18 |

With rounding the transistor residuals lie on both sides of vmid, from -6.85 to +7.96 mV. The noise figure is a
`.noise` analysis of the whole chain. The kit's res_high_po model in the combined models that the benches
load has a noisy body, so RF, OA2's degeneration resistors and OA1's zero resistor are in it. The model bench
checks this at every corner: RF's own noise density in .noise equals 4kTR to within 0.0001 %.

The offset sigmas come from the extracted netlists, where each finger draws its own mismatch. An estimate from
30 samples is itself uncertain by about 13 %, so each op-amp also ran 300 samples at ss_cold on both netlists:
OA1 reads 0.232 mV extracted and 0.231 mV on the schematic, OA2 0.228 and 0.244 mV, and the highest one-sided
95 % bound of the true sigma is 0.262 mV (Pranull recorded runs, Offset sigma over 300 samples).

## Model

model/pranull.py holds the transfer law with its error terms and the search, and `python3 -m model.bench`
(bench `model` in signoff/pranull.toml) feeds it at each corner from its own block runs on the same netlists
as the whole chain. The output at code k is

    vout - vmid = RF (I0/2) [alpha(k) (1 + d) - (1 - d)] + Vos1 + NG(k) Vos2 - NG(k) (vout - vmid)/A2(vout)

with NG(k) = 1 + RF/(RA + RB) + RF/R02(k) (1 + R01(k)/(RA + RB)), the noise gain that OA2's offset sees with
node A held by OA1. alpha(k), R01(k) and R02(k) come from a DC run of ratio_pair and trim_segment alone with
node A and node B held at mid-rail and the bridge current forced into one tap at a time. I0 comes from the
mirror into the bridge arms, RF from tia_feedback over the output's +/-2 uA, and OA2's input against its
output from a servo run of oa2 with RF as load. A transient of the whole chain from the vdd ramp, with code 32
and then code 16 on the pins, gives the error at edge 10, the share of the step left at the next decision and
the comparator's kickback. The decision noise is the whole chain's output noise from .noise over 1 Hz to
100 MHz, which holds the loop's whole band. The comparator's own latch noise is not in it, since ngspice has
no periodic noise analysis. These runs are without mismatch, as are the transistor code sweeps that the model
is compared with. The spreads come from 30 mismatch runs of the offset benches and of the string, which the
bench switches on with its own seeds (101 to 130).

The search runs in Python as the logic runs it, over 10,000 draws with d uniform in -1 % to +1 % (seed 7).
Each draw takes offsets and the R01/R02 ratio from the spreads, and each decision sees the comparator's
offset, fresh decision noise, the kickback, and the share of the last step still settling (or the start-up
error at the first decision). The table gives the parameters that the model bench printed at each corner on the
circuits of commit de63557 (the model bench in the CI run of that commit), with the measured shifts.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Mean alpha step (%) | 0.1012 | 0.1013 | 0.1011 |
| I0 (uA) | 100.20 | 99.82 | 101.84 |
| RF (kOhm) | 251.5 | 278.1 | 223.3 |
| Code step RF (I0/2) times the alpha step (mV) | 12.75 | 14.06 | 11.49 |
| Noise gain at code 32 | 105.8 | 112.4 | 97.3 |
| OA2 gain at vmid - 0.5 V and vmid + 0.5 V (dB) | 112.1, 112.0 | 111.9, 111.9 | 111.5, 111.2 |
| Systematic offset OA1, OA2, comparator (mV) | 0.002, -0.017, -0.059 | -0.011, -0.017, 0.020 | 0.012, -0.014, -0.332 |
| Offset sigma OA1, OA2, comparator (mV) | 0.244, 0.235, 1.48 | 0.247, 0.233, 1.46 | 0.243, 0.238, 1.50 |
| R01/R02 ratio sigma (%) | 0.135 | 0.135 | 0.135 |
| Step time constant to 63 % (us) | 0.064 | 0.062 | 0.060 |
| Share of a step left at the next decision (%) | -0.035 | -0.039 | -0.029 |
| Start-up error at edge 10 (mV) | -0.01 | -0.07 | 0.12 |
| Kickback (mV) | -0.024 | -0.028 | -0.019 |
| Decision noise, 1 Hz to 100 MHz (mV rms) | 1.79 | 1.64 | 1.97 |
| Model residual with rounding, mean and largest of 10,000 draws (mV) | 0.47, 14.22 | 0.55, 14.67 | 0.06, 15.06 |
| Share of draws within 25 mV (%) | 100 | 100 | 100 |

The histogram shows the model's residual over its draws at tt, with the whole chain's calibrations at tt
(d = -1 %, 0 and +1 %, 5 mismatch samples each) marked.

![Residual offset, model draws and transistor calibrations at tt](residual_distribution.png)

The model ends on the same code as the whole chain in every calibration without mismatch that was run beside
it, with residuals within 0.14 mV (Pranull recorded runs, Model records, which also give the residual against
d in 0.01 % steps, the full linearity and the yield over 100,000 draws).

### Rounding, end check and re-zero

The model carries the modes too. During every decision of the search the output is moved down by
s_down = RF Ih, so the search keeps the last code whose output lies below +s_down, and the residual, read 5 us
after done without the shift, lies within about half a step of vmid. A search that ends on code 0 makes one
more decision at edge 40 with the shift down and raises fault when it sees the output above. On code 63 the
shift is up, s_up = RF alpha(k) Ih, and fault rises when the output is seen below. The bench measures both
shifts with the shift bench (benches/shift.sp) at the code nearest the d = 0 null, and refers s_up to
alpha = 1.

While idle, each check is two decisions on consecutive edges, the first with the shift down and the second with
it up, and the code moves when two checks in a row ask for the same step. The step lands 2 us after the check
that asks for it and the next check starts 2 us after that, so a check takes 2 us and a move 8 us. Every
decision sees fresh decision noise, the comparator's offset and the kickback. The model takes the shifts as
settled 0.5 us after a change. The idle bench shows that they are not: about 2.7 mV of the previous shift is
left at each decision, at every corner, so the model's still-check and follow figures below are optimistic. The agreement with the ideal law is the same sweep error with the offsets and OA2's gain error removed
and alpha replaced by the straight line that fits the measured string best.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Shifts down and up (mV), and the window in steps | 6.88, 6.89, 1.080 | 7.53, 7.53, 1.072 | 6.16, 6.16, 1.072 |
| Residual with rounding, 99.73rd percentile of 10,000 draws (mV) | 11.43 | 11.31 | 11.18 |
| Residual, largest of 10,000 draws (mV) | 14.22 | 14.67 | 15.06 |
| Draws within 12 mV (%) | 99.87 | 99.86 | 99.91 |
| Agreement with the transistor sweeps, and with the ideal law (mV) | 0.23, 4.17 | 0.22, 4.55 | 0.46, 3.60 |
| Code changes per still check, 10,000 parts and 200 checks each | 0.020 | 0.016 | 0.029 |
| Parts whose code changed during the still checks (%) | 39.1 | 32.3 | 49.8 |
| d from 0 to +0.2 % without mismatch or noise: codes, checks, time to the new code | 4, 8, 30 us | 4, 8, 30 us | 4, 8, 30 us |
| Parts on the new code within 40 us with noise (%), and the longest time | 97.7, 86 us | 98.1, 88 us | 97.0, 80 us |
| Fault with d within +/-1 %, with the null inside the range, and a step or more beyond an end (%) | 0, 0, 100 | 0, 0, 100 | 0, 0, 100 |

At tt the bench also pairs the model with three whole-chain calibrations without mismatch. Both end on codes
51, 32 and 12 at d = -1 %, 0 and +1 %, and the residuals differ by at most 0.16 mV (-5.42 against -5.32 mV,
4.48 against 4.64 mV, 1.64 against 1.73 mV). The figures come from the model bench at each corner in the CI run
of commit de63557.

Note that the re-zero moves the code of a third to a half of still parts at least once in 200 checks. The
window is only 0.07 to 0.08 steps wider than a step, against 1.6 to 2.0 mV rms of noise at each decision.
Such a part moves between the two codes that lie nearest its null,
so the residual when idle falls stays within the window, and each move kicks the output for about 2 us while
the sensor rests.

## Loops and noise

Each loop is broken by Middlebrook's double injection, with the other loop closed, at the d = 0 null: a
series voltage source and a shunt current source at the break, driven one at a time, give Tv and Ti, and the
loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2). Each op-amp's own input or output loading thus stays on the node
that it loads. OA1's loop is broken at its inverting input, its only input inside the INIC loop, with node A
driving it; OA2's loop at its output, which all of its feedback passes through. At tt OA1 crosses over at
1.49 MHz with 74.7 degrees of margin and OA2 at 671 kHz with 91.6 degrees (stability bench at tt in the CI
run of commit de63557, which the plot shows). OA1's margin is
thinnest at ss, 1.62 V, -20 C with low passives, 66.7 degrees at code 63, and Pranull recorded runs (Loop
margins at the crossings) give the other crossings and codes.

Capacitance on the sensor pins adds to node A's pole. With 3 pF on each of bridge, arm_a and arm_b, OA1 keeps
56.0 degrees at that crossing and 60.9 degrees at ff_hot (code 63); with 4 pF the crossing falls to 53.2
degrees. These figures are without mismatch, as the rows judge them; over 16 mismatch samples at code 63 OA1's
margin without added capacitance spreads from 58.3 to 70.0 degrees at that crossing and from 67.4 to 75.4 at
ff_hot. A sensor bonded through pads adds 1 pF or more to each pin, so keep the sensor's wiring under 3 pF a
pin.

![Loop gain and phase of OA1 and OA2 at tt](loop_gain.png)

The output noise density at the d = 0 null comes from the noise bench's .noise analysis of the whole chain.

![Output noise density at tt](noise_density.png)

The plots are written by scripts/plot_datasheet.py. `make plots` reruns their runs: the sweep bench at the
three corners, the calibrate bench at tt (d = 0.5 % without mismatch, and d = -1 %, 0 and +1 % with 5 samples),
the stability and noise benches at tt, and the model bench at tt. For this landing the script drew the loop
gain, the noise density, the re-zero and the residual histogram from the runs of the CI run of commit de63557
(stability, noise and idle at tt, the model bench at tt and the
15 calibrate runs at tt); the calibration from a `signoff sim` run of the calibrate bench at tt, d = 0.5 %, on
the circuits of that commit; and the code sweep from `signoff sim` runs of the sweep bench at the three corners
on the circuits of commit 279d7f8, whose DC transfer the later change of OA1's zero resistor does not touch.
`make plots` itself was not run end to end.

## Drawn blocks

Each drawn block has its own configuration of kind analog, which judges DRC (the kit's KLayout deck and
Magic's full rules), LVS, the capacitance extraction and the phase margin of the loop that the block closes,
with that block extracted and the rest from schematics. Figures from the CI run of commit de63557:

| Configuration | Cells | Area (um2) | Wiring (fF) | Phase margin tt / ss_cold / ff_hot (deg) | Verdict |
|---|---|---|---|---|---|
| signoff/oa1.toml | oa1_core, output_slice | 83,524 and 293 | 6,663 and 61 | OA1 75.3 / 72.9 / 73.8 | PASS |
| signoff/oa2.toml | oa2 | 20,325 | 2,308 | OA2 91.0 / 93.2 / 88.7 | PASS, layout fault caught |
| signoff/tia_feedback.toml | tia_feedback | 3,980 | 34 | OA2 93.3 / 95.5 / 91.0 | PASS |
| signoff/ratio_pair.toml | ratio_pair | 49,795 | 336 | OA1 79.9 / 78.3 / 77.0 | PASS |

The whole chain reads the output slice with its parallel fingers merged (scripts/merge_fingers.py), with every
capacitor that Magic extracted.

| oa1_core | oa2 |
|---|---|
| ![oa1_core](oa1_core_layout.png) | ![oa2](oa2_layout.png) |

| ratio_pair | tia_feedback | output_slice |
|---|---|---|
| ![ratio_pair](ratio_pair_layout.png) | ![tia_feedback](tia_feedback_layout.png) | ![output_slice](output_slice_layout.png) |

The layout plots are written by scripts/plot_layout.py (`make layout-plots`).

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each must fail its row.

| Fault | Kind | Row that catches it |
|---|---|---|
| One level of the steering tree with its select pair swapped | circuit | smallest code step |
| The trim segment's strips drawn at half their width, which doubles the step | circuit, through the model | model residual with rounding (12 mV); the half step it leaves stays inside the 25 mV of the model residual |
| One half of OA2's input pair with its gate left open in layout/oa2.tcl | layout | LVS of signoff/oa2.toml |
| The bit-4 decision scheduled one clock early | logic | logic bench failures |
| The re-zero's step-up rule reading only the first decision of a check, so the window is one-sided | logic, modes | logic bench failures |

## Supply and power-down

The supply bench reads the IP's own vdd pin while it calibrates. After done it draws 333.7 uA at tt, of which
110 uA are the bridge current and the reference and about 4 uA the half-step source. With en low, or while
held, every block is off: the bias mirror parks its gates, oa1_core parks gp at vdd and gn at vss and holds its
mirror gate at vss, node B is pulled to vss, and the comparator holds out low. Held with the clock running, the
vdd pin draws 0.087 uA at tt and 0.239 uA at ff_hot (Modes, Mode figures). The figures are from the CI run of
commit de63557.
