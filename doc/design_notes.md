# Design notes

Each entry is a design failure met while building the transistor-level design and its layout: what failed, its
cause and its fix. Figures are from the schematic with the estimated wire loads, at the corner named, unless the
entry says that they come from an extracted netlist.

## Bias mirror

**pfet_01v8 mirror out of headroom.** A pfet_01v8 diode at 10 uA with W/L = 4 needed 1.35 V of Vsg at
ss_cold (threshold 1.12 V), which would have put the iref pin at 0.27 V. The mirror, its cascodes and its
outputs are pfet_01v8_lvt, and the iref pin now sits one lvt Vsg below vdd (0.73 V at ss_cold).

**Cascode bias too low.** With a 2/4 bias diode the mirror devices sat at 0.51 V of Vsd at tt, leaving the
bridge cascode too little room at ss_cold. A 2/2 diode gives 0.31 V (ss_cold) to 0.43 V (ff_hot), and the
bridge cascode keeps 0.30 V at ss_cold.

**Half-step source from the plan's sketch.** Two stages of about 500 um2 in all cannot hold Ih/I0 to 1.5 %.
The bridge mirror's own 200 um2 of lvt output, at a gm/I near 13 /V, already gives 1.0 % of I0 at ss_cold,
and every copy of pg runs at that gm/I, so a copy needs about 1,000 um2 of lvt for 0.45 %. The first stage is
16 x 6 mirror units in series (960 um2, 1.5 uA).

**Ih straight from pg.** One stack of 150 mirror units in series gave 27 nA and would have held sigma near
1.1 %, but its long channel in weak inversion took 20 us to 30 us to settle at ff_hot, past the first
decisions. The stack now feeds an NMOS and a PMOS mirror, and Ih is within 3 % of its final value 9 us after en.

**Series stacks as dividers.** A PMOS output of 4 or 5 units in series against parallel diode units drifted by
0.7 % to 1.9 % over the corners. After the first stage every ratio is a count of identical parallel stacks
(7:1 NMOS, 8:1 PMOS), which holds within 0.05 %. Only the lvt stack against the bridge mirror moves, by up to
+1.1 % at ff_hot.

**Half-step sink out of headroom.** The pfet_01v8 diode needs 1.3 V to 1.4 V of Vsg at ss_cold (threshold
1.02 V), which left the NMOS sink 0.25 V to 0.35 V, and its soft saturation moved the NMOS ratio by 0.5 % to
1 % over the corners. An lvt follower now holds the PMOS gates 0.5 V below the sink's drain, and
self-cascodes give both NMOS stacks the same drain voltage.

**Follower loop oscillation.** The sink's drain and the 3 pF of PMOS gates behind the follower formed two
poles, and Ih oscillated after en. A 1 pF MOS capacitor on the sink's drain gives 61 to 62 degrees at every
corner.

**Narrow NMOS mismatch.** The kit scales the threshold mismatch of nfet_01v8 by 0.245/W + 0.965 (W in um),
1.55 times at W = 0.42 um, which held the NMOS pair at 0.35 % of Ih. The units are 0.6 um wide (6 x 19 um),
and the pair is at 0.25 %.

**Half-step switch compliance.** A 0.42 um lvt switch passed Ih only up to 0.91 V at ss_cold, 0.1 V above
vmid, because its threshold rises with its source at 0.9 V. At 1 um it passes Ih up to 0.95 V, with under
1 fC per edge.

## OA1, slices and steering tree

**No model bin for long devices.** pfet_01v8 and nfet_01v8 have no bin above L = 20 um at these widths
("could not find a valid modelname"). Long devices are L = 20 um devices in series.

**Tree leakage into gp.** Minimum-length pfet_01v8 pass and park devices leaked about 9 nA per level into gp
at ff_hot, which gave -1 mV of OA1 offset. Every PMOS on the gp line now has L = 0.35 um.

**lvt slice driver.** A pfet_01v8_lvt driver put gp at 1.36 V at ff_hot, leaving the PMOS cascode of the
first stage 0.04 V and in triode, with 65 dB of gain at tt. The driver is a pfet_01v8 60/0.5.

**Gain shortfall.** The first folded-cascode cut missed 80 dB because the folding sources sat near triode,
the pair's output conductance loaded the fold node and the bottom mirror entered triode at ff_hot. The pair
got cascodes, and the mirror's cascode bias diode became L = 20 um.

**Mirror pole.** With the first-stage mirror pole at 0.2 to 0.7 MHz the INIC loop had 49 to 60 degrees. The
mirror was enlarged and the Miller capacitor cut from 10 pF to 4.1 pF with a 20 kOhm zero resistor.

**Slow fold bias.** About 30 pF of gates on the fold-source bias, charged from 5 uA, took 8 us after en and the
loop stuck. A self-terminating pull-down on that line fixes it; its sense device first never released at
ss_cold and was widened to 30/20.

**Mirror pre-charge offset.** A weak 0.42/4 sense device kept the mirror pre-charge follower on and added
2.9 mV of offset. At 1/1 the error is under 0.03 mV.

**Start-up nodes floating with en low.** The two start-up nodes floated with en low and drew 15 uA. Both are
now held while en is low.

**Phase margin at ff_hot with a stronger mirror.** Candidate d of the start-up redesign (mirror 2 x 32/20 per
side, pair 280/4) met start-up at ss_cold (0.28 to 0.68 mV of settle error, d = +1 %, 5 samples) but its INIC
loop had 50.1 degrees at ff_hot (58.0 at tt, 63.9 at ss_cold): four times the mirror current moved the
pole-zero doublet of the folding node up towards the crossover. A 4 x 64 mirror with 64/4 cascodes gave
70.9 degrees, with 32/2 cascodes 73.3; design H kept that mirror and a 400/4 pair, with 72.6 degrees at ff_hot
(run: `signoff sim signoff/pranull.toml stability --corner ff_hot` on each variant).

**Latched slice sink.** Sample 19 of the offset bench at ff_hot latched, with node A 310 mV above vmid. The
slice sinks mirrored a 1/0.5 diode into 26 fingers, a ratio of 20.3 to 32.6 over mismatch, and the largest
took more than the fold could supply. The diode is now two 1/1 fingers against 56 sink fingers (ratio 25.4 to
32.1 over the 30 samples). A sink of 36 fingers at L = 0.5 um broke the operating point at ss_cold.

**Start-up after the mirror was enlarged.** Design H carried about 80 pF of mirror gate, and its pre-charge
tripped at 0.66 V against a final 0.86 V at ss_cold: settle error 341 to 1119 mV (d = +1 %, 5 samples). A
stronger pre-charge follower (design I) brought it to 58 to 534 mV, and moving the trip point up (design J)
to 1.5 to 3.6 mV, since gp stayed high until the mirror came on. Design K adds a pull-down on gp at en,
lengthens the mirror and its start-up sense to L = 20 um (the 1/10 sense trips at 0.757, 0.794 and 0.718 V
against mirror gates of 0.861, 0.874 and 0.851 V at tt, ss and ff) and gives 0.057 to 0.234 mV at ss_cold
(`signoff sim signoff/pranull.toml startup --corner ss_cold --at imbalance=0.01`). Its loop keeps 67.5, 69.8
and 70.2 degrees at ff_hot, tt and ss_cold, and its open-loop gain 84.7, 85.8 and 83.4 dB.

**Mirror gate floating with en low.** Nothing pulled the first-stage mirror gate down at power-down. Its
40 pF drained through its own diode for tens of microseconds, and the output half of the mirror pulled gp
against its pull-up from vdd: 0.5 uA 5 us after en fell at tt. An NMOS now holds the mirror gate at vss while
en is low, which is also its state at a cold start.

**Leaky inverters with en low.** The start-up and gp pull-down inverters hold their outputs low while en is
low, and their 1/0.15 PMOS devices leaked 52 nA each at ff_hot. Both are 1/0.35 now.

**Fold reference out of headroom.** The fold reference was a pfet_01v8 diode of two 40/20 in series at 5 uA.
It needed 1.48 V of Vsg at ss_cold, so vbp1 sat at 0.16 V and the reference sink XM21 was 41 mV beyond
saturation. XM21 then carried 13 % less than the ib diode, and every current copied from vbp1 fell with it.
Every pfet_01v8 on vbp1 now runs at half the current density (reference two 80/20, folding sources two
140/20), which puts vbp1 at 0.25 V and leaves XM21 133 mV at ss_cold. The folding sources themselves gain
headroom, from 86 to 156 mV.

**Pair current below its design value.** The tail copied the fold reference 1:1, and the pair cascode diode
took its 1.25 uA out of the tail, so the pair carried 1.53 uA per side at ss_cold against 2.5 uA. The tail
reference is now 1.25 times the fold reference, the pair cascode diode takes 0.5 uA, and the tail pair is
32/2 so that the copy holds with 0.35 V across the tail. The pair carries 2.50 uA per side at ss_cold, 2.81 at
tt and 3.11 at ff_hot. The tail copy grows 8 % from ss_cold to ff_hot while the folding copy does not, so
folding sources at 1.6 times the reference gave only 1.24 times the tail at ff_hot. At 1.75 times the
reference they carry 1.45, 1.39 and 1.35 times the tail at ss_cold, tt and ff_hot.

**Mirror and cascode below gp.** gp sits at the slice driver's gate voltage, 0.44 V at ss_cold, and the
gp-side cascode and the mirror must share it. Four 32/20 in series left the mirror 70 mV and the cascode
64 mV. No mirror of this matching gives both much room: four 64/20, two 64/20 and four 96/20 in series leave
0.20 to 0.23 V to share between the two. Two 64/20 in series with a 1.4/20 cascode bias diode leave the mirror
118 mV and the cascode 127 mV at ss_cold. The mirror's share of the offset stays small (0.70 mV of offset
per mV of its composite threshold, 0.066 mV sigma).

**Mirror pre-charge tripped by the wider mirror.** The wider mirror's gate sits at 0.72 V at ss_cold, below
the 0.79 V trip of the 1/10 sense device. The pre-charge follower stayed on, put 2.2 uA into the mirror gate
and gave 31 mV of offset. A 5/10 sense device against a 0.3 uA load trips 92, 108 and 128 mV below the
mirror gate at ss_cold, tt and ff_hot.

**Phase margin with the pair current restored.** With 1.6 times the pair current the INIC loop crossed at
1.5 MHz and kept 62.6 degrees at ff_hot on the schematic (67.4 before). A 6.3 pF Miller capacitor (56 x 56)
with the same 20 kOhm zero resistor brings the crossover back to about 1.1 MHz with 72.5 degrees. A 13.3 kOhm
resistor, which keeps the zero's frequency, gave only 61.8 degrees, and a larger resistor with the old 4.1 pF
moved the crossover to 1.8 to 3.1 MHz.

**Margin read through a break that moved OA1's input capacitance.** The stability bench broke the INIC loop
with a 1 GH inductor at OA1's inverting input and drove that input through a 1 F capacitor. The pair's 4.3 pF
then hung on the ideal source instead of on node A, which sees a few kOhm, and a pole near the crossover left
the loop. The bench read 68.1 degrees at ff_hot where the loop had 58.7, and at ss, 1.62 V, -20 C with low
passives the loop had 53.5 degrees at code 32 and 53.0 at code 63, under the 55 degree row. The crossing runs
had no stability bench, so nothing showed it. Fix: the bench breaks each loop by Middlebrook's double injection
(OA1 at its inverting input, OA2 at its output), which keeps each op-amp's loading on its node, and the zero
resistor went from 20 kOhm to 33 kOhm (res_high_po 1/100). Its zero, near 0.75 MHz, now sits under the
crossover and gives lead against node A's pole and the slices'. On the extracted layout the INIC loop crosses at
1.3 to 1.7 MHz with 66.7 to 76.9 degrees over the three corners at code 32 and the three crossings at codes
0, 32 and 63 (`signoff sim` stability runs of this change). Of the sizes swept on the extracted netlist, 8.2 pF (64 x 64) with
20 kOhm gave 60.1 degrees at the thin crossing and slowed the loop by 13 %, and 30 kOhm gave 64.0 degrees. The
larger resistor left the re-zero's still checks as they were: 2 code changes at ss_cold with 30 kOhm and with
35 kOhm, as before (idle bench at ss_cold on the extracted netlist with R1 changed).

## OA2 and its feedback

**No model bin for a 1,200 um wide pair device.** nfet_01v8_lvt has no bin at W = 1,200 um in one device. Each
side of the pair is two W = 600 um, nf = 12 halves.

**Mirror in triode.** The first cascode bias gave only 0.61 V, leaving the mirror at 0.10 V of Vds and a
systematic offset of -105 uV. A narrower, longer bias diode (0.84 V) and wider NMOS cascodes fix it, and the
systematic offset is now -18 uV at tt.

**Offset sigma over the limit.** The first cut read 0.293 to 0.296 mV with a 1,000 um2 pair and 600 um2 fold
sources. The pair is 1,200 um2 per side and the fold sources 2,400 um2, for 0.275 to 0.283 mV over 30 samples.

**Mirror noise against its offset.** An nfet_01v8 40/10 mirror added 0.80 uV rms (1.30 uV in all). An lvt
40/10 mirror lowered the noise but raised the offset sigma to 0.301 mV. A small lvt mirror degenerated by
37 kOhm res_high_po adds 0.22 uV and about 0.04 mV.

**Slow start-up.** About 45 pF of fold-source gates on a 5 uA bias line took about 10 us to settle after en.
An enable-timed pull-down on that line was added. The first version was too strong and released late, holding
vout low for 3 us. The second released at exactly the final current, so its sense node sat mid-rail and two
runs of the same deck at ff_hot disagreed. The final version uses a weak, long device that releases at 80 % of
the final current.

**False feedback in the loop bench.** A loop bench that returned node B's resistors to the 1 kOhm vmid node
read 47 dB of open-loop gain, through a path via vmid's source impedance. The OA2 benches return them to node A.

**Mirror near triode at ss_cold.** The 2/4 cascode bias diode (0.86 V) left the degenerated mirror 28 mV
beyond saturation at ss_cold. A 1/4 diode gives 149 mV (116 mV or more in six mismatch samples), but the
out1-side cascode drops from 196 to 61 mV at ff_hot. Mirror and cascode share Vgs of the driver less the
degeneration drop, only 0.24 V at ff_hot, and the split between them moves by about 0.13 V from ss_cold to
ff_hot. A 1/3.5 diode would leave 90 mV at ff_hot but 95 mV in one ss_cold sample. The gain is unchanged
(110.6 dB at ff_hot).

**Folding current against the tail.** The folding sources carry 0.64 of the tail. Raising the ratio costs
the noise row. A tail of 13 uA with the folding sources unchanged (1.43 times the tail) halves the pair's
gm, and OA2 read 1.87 uV rms at its input at ff_hot (1.10 before), about 197 uV at the output. Keeping the
tail at 29 uA with 36 uA folding sources and 22 uA in the mirror (1.26 times the tail) read 1.42 uV, with
the mirror at 0.83 uV. Neither recovered faster from a fully steered pair: 4.7 and 2.5 us, and 6.8 and
2.3 us, against 4.4 and 3.3 us at ss_cold on the schematic. After release the starved fold node returns
within 0.2 us, and the output's time to leave the rail and settle sets the recovery, so the ratio stays and
benches/oa2_recovery.sp records it.

## Comparator

**Output latch race.** The first NAND set/reset latch behind the StrongARM latch gave -11 mV of systematic
offset, because both latch outputs dip together and the NAND2 and NAND3 thresholds differ. Skewed low-threshold
buffers and a NOR latch bring it to -1.3 mV, and with the kickback fix below the mean over 30 samples is
under 0.1 mV at every corner.

**Kickback and a decision inside one time step.** A fast latch tail kicked the preamp outputs by 0.33 V
(1.8 mV onto inp), and the offset moved from -1.3 mV to +12 mV with the solver step because the latch resolved
within one step. The latch tail now takes 5 uA from the bias, its clock driver is slower and the preamp outputs
carry 0.2 pF. Offsets agree within 0.08 mV between no step limit, 1 ns and 0.1 ns.

**Output leakage while off.** With en low the output is held low, and the 2/0.15 output PMOS leaked 95 nA at
ff_hot across the full supply. At L = 0.35 um it leaks 3 pA.

## Logic and d_cosim

**vlnggen output name.** vlnggen names its library after a `.v` argument and writes `.so` for `.sv` sources.
The Makefile builds in an empty folder and renames the library.

**Reset before the first clock.** Verilator is two-state and starts at zero, and an edge-triggered reset does
not fire when en is low from time zero. The code reads 0 until the first clock edge, then 32. The start-up bench runs
its clock from the start, with a swing that follows the supply, so the reset takes effect before en rises.

**Icarus `$isunknown` on a concatenation.** Icarus 13 returns 1 for known values there, so the testbench checks
each output separately.

## Whole chain and benches

**Power-down tail through OA1's Miller capacitor.** With en low the arms and the string discharged only
through RF into OA2's parked output, with a time constant near 7 us, and OA1's Miller capacitor drew that tail
from vdd through gp's pull-up, 0.2 uA over 5 to 15 us after en fell at tt. An NMOS in `pranull_analog` now
discharges node B, and with it the arms and the string, within 1 us of en falling.

**Operating point of the whole chain.** Every operating point of `pranull_analog` needs gmin stepping, even
when the previous point's solution is the start, and with the default sparse solver a code sweep took 11 s per
code. Each block alone converges. The analog benches other than noise use KLU, which takes 2.3 s per code, and
the sweep steps one bench code source through `.dc`, split into the six pin levels by bench sources.

**CPU time of a calibration run.** The first calibration run took 149 CPU-s at tt against the 120 s aim. KLU
and a reltol of 3e-3 give 69 s, with the same residual to 0.1 uV. Raising XSPICE's trtol from 1 back to 7
cut it to 43 s, but the larger steps across the comparator's latch turned 14 of 45 decisions sets wrong
(232 mV at tt, d = +1 %, sample 3), so trtol stays at 1.

**Ten-minute runs at ff_hot.** Calibration runs at ff_hot took over 11 CPU-minutes, most of it before en
rose, at time steps of 0.3 to 1.25 ns with a quarter of the points rejected. Without the XSPICE devices the
same 7 us took 2.4 s. The cause was the dac_bridge outputs driving the kit buffers' gates: with the bridge
outputs on dummy loads, or each reaching its buffer through a unity follower, the run is as fast as without
the bridges. The follower is now part of the bridge in `pranull`.

**Calibration at ss_cold with mismatch sample 4.** At d = -1 % and +1 % the search ends four codes low
(61.2 mV and 54.4 mV). After en, the slice sinks come up within 0.5 us while gp, parked at vdd and pushed
0.7 V above it by the fold current before the first-stage mirror turns on, needs about 5 us to come down.
Node A collapses to 0.42 V, then overshoots to 0.98 V, where OA1's input stage has lost its gain at
ss_cold, and recovers at 13 mV/us. The decisions on edges 10 and 15 see an output still far from settled.
A free-running bench clock, which removes the code change from 0 to 32 during start-up, did not move it. The
fix belongs in OA1: a first stage whose input range reaches well above vmid at ss_cold, and a start-up that
brings gp down with the sinks. That was the second attempt, OA1 design K (see OA1 above): on the schematic the
worst residual at ss_cold fell to 14.5 mV over the 15 runs (`signoff sim signoff/pranull.toml calibrate
--corner ss_cold`), and with the core extracted to 13.7 mV (CI run of commit 604fe57).

**A 40-minute CI.** The first whole CI run on a fresh clone took 40.6 minutes: the code sweep, scheduled
after the 45 calibration runs, took 14.6 minutes and the planted tree fault runs it again alone. Every point of
the `.dc` sweep over the code fell back to dynamic gmin stepping, because a code step flips the steering tree
and the kit inverters rail to rail, and ngspice first spent 50 Newton iterations from the last point and 100
more from its junction guess before it got there. The sweep now gives up after 10 iterations and skips the
second try (`option itl2=10 noopiter`): one imbalance takes 191 s instead of 421 s, with the same steps to
the fourth digit (12.3435 and 13.1419 mV at tt). Fewer iterations (6 or 3) are slower, since the gmin steps
themselves are held to that count, and the static gmin stepping fails and falls to source stepping.

**Noise bench aborted.** ngspice aborts `.noise` when the named input source has no AC value. The bench gives
the supply an AC magnitude; the output figure does not use the input.

**Transimpedance loop broken at node B alone.** Breaking only the wire into OA2's inverting input left node A
driving OA2's other input, a positive path through the bridge top that OA2's own feedback no longer met. The
measured loop then had right-half-plane poles: its phase rose by 280 degrees from 10 kHz to 2 MHz and the
crossover moved to 2 MHz, which read as 53 degrees at ff_hot. OA2 is now broken at both inputs with a
differential injection, which gives 94 degrees at 0.76 MHz at ff_hot.

**ngspice control-language traps.** A vector first created after an analysis belongs to that analysis's plot
and is lost at `destroy all`, so the benches create their result vectors up front. `>` in a `let` is output
redirection (use `gt`), and an indexed vector in an `if` condition was misread, so the conditions use plain
vectors.

**Behavioural pin sources.** After the start-up bench drove the mode and code pins from behavioural sources
(`v = v(vsup)*{...}`), calibration and start-up runs at ff_hot ran past the 30-minute limit, and some tt
samples took 20 minutes instead of 2. The first 6 us of the ff_hot calibrate deck (sample 1, d = -1 %) took
over 5 CPU-minutes with those sources and 9.0 s with the earlier plain resistors to the supply. The pins are
now driven by linear controlled sources whose gain is the pin level, which took 9.5 s. With the earlier OA1
schematic in place and the behavioural sources kept, the same interval still took over 2.5 CPU-minutes, so
the redesigned OA1 was not the cause.

**Two operating points in the stability bench.** Once the drawn blocks had configurations of their own, the
same stability deck failed at ss_cold in signoff/oa2.toml: with KLU, gmin and source stepping failed, and the
transient that ngspice then falls back to, with the 1 GH breaks already in place, ended with every loop gain
near -145 dB. The deck now uses Sparse with a larger iteration limit, and the analog fixture starts the iref
pin one lvt Vsg below vdd, since the bench sink has no current at 0 V. An extra operating point solved before
the breaks went in changed no figure, since each ac analysis solves its own, and was dropped. Every configuration then converges at every corner, and signoff/pranull.toml and
signoff/oa2.toml give the same margins at ss_cold (70.1 and 96.4 degrees).

**Scattered phase in the stability bench.** The redrawn oa1_core read 61.7 degrees at tt, with the loop
phase jumping by 10 to 20 degrees between neighbouring points near crossover, while the schematic read 76.9.
Removing any group of the extracted capacitances made the curve smooth. Sparse's default pivot threshold
loses precision next to the 1 GH and 1 F break elements, and a pivot threshold of 0.01 (or KLU) gives a smooth
curve and 72.8 degrees. The bench now sets pivrel=0.01. It changes no figure of the earlier design at any
corner.

## Layout

**Dummies kept by LVS.** oa1_core's pair dummies had their gates on the guard ring (vss) with drain and
source on the tail, so netgen kept them as an extra device. Their gates now go to the tail bar, and LVS
drops them as shorted.

**Stale cell file.** Rebuilding oa1_core and oa2 failed with an I/O error on writing the GDS: Magic loaded
the .mag left by the previous run, whose generated device cells were never saved. Each script now deletes
its old .mag first and writes only the GDS.

**Minimum areas.** The kit generator's unused bottom gate contacts on 0.15 um devices left metal 1 pieces of
0.067 um2, and lone via stacks left small metal 3 and metal 4 pads. The scripts widen those contacts to
0.32 um and draw the pads at least 0.56 x 0.44 um (metal 3) and 1 um long (metal 4).

**Contact spacing at a shared ring corner.** The guard rings of OA2's M10 and M11 met at a corner where both
drew contacts (mcon.2). Only M10 draws them now.

**A resistor bar ended short.** OA2's nb bar stopped at M11 because its end point went in as the wrong
argument, which left na and nb unmatched in LVS. The call was corrected.

**Phase margin of the extracted OA1.** With oa1_core and the 64 output slices extracted, OA1's margin at
ff_hot reads 64.7 degrees against 67.4 on the schematic (`signoff run signoff/oa1.toml`), where oa1_core's
extraction adds 4.9 pF of wiring capacitance. It keeps 9.7 degrees over the row.

**MIM capacitors above the generator's size.** The kit's MIM generator stops at 30 um a side, and OA1 needs
56 x 56 um and 34 x 34 um. layout/oa1_core.tcl lifts that check and draws each as one device, which passes
both DRC decks and matches the schematic in LVS.

**A slow whole chain on the extracted slices.** Magic extracts each output slice as 62 finger devices, about
4,000 devices for the 64 slices, and a calibration run at ff_hot took about 8 CPU-minutes. The whole-chain
configuration now reads the slice from scripts/merge_fingers.py, which merges Magic's parallel fingers into
one multi-finger device each and keeps every extracted capacitor, and the same run takes about 110 s.
signoff/oa1.toml still judges the slice on Magic's own netlist.

**Merged slice at the wrong width.** The finger merge first wrote the slice sink as one w=56 device. The kit
shifts each device's threshold at a corner by its own width, so the sink carried 4.6 % more than its drawn
fingers at ss_cold and 3.8 % less at ff_hot. Each merged device is now written at its finger width with mult
and m, and its current matches the fingers at every corner.

**Mismatch draws follow the extracted device order.** One added device in oa1_core changed Magic's device
order from the first device on, so every sample drew new values for every device, and OA1's offset sigma over
30 samples went from 0.172 to 0.257 mV at tt. With the old order and the same change, no sample moved by more
than 0.1 uV. Any change to a drawn layout can move a sampled row by its sampling spread, about 13 % of sigma
for 30 samples.

## Model

**The step's time constant did not describe the decision.** The first model settled each trial as
exp(-4.5 us/tau), with tau read at 63 % of the step from code 32 to code 16. That tau is 66 ns at tt, set by
the fast edge of the step, and it predicts nothing left at the next decision. The transient shows a small
overshoot instead: at edge 15 the output still sits 0.10 % of the step beyond its settled value, on the far
side (`signoff sim signoff/pranull.toml model --corner tt`). The model now carries the signed share of the
step that is left at the decision (settle_left_at_decision_pct), and prints tau alongside for reference.

**Start-up error counted the kickback twice.** Edge 10 of the transient includes the comparator's kickback,
which the model also adds to every decision. The start-up term is now the error at edge 10 less the kickback
read on edges 18 to 20.

**A figure far inside its limit read as a missing unit.** signoff flagged the agreement of 0.11 mV against
10 mV as a figure printed without its unit's prefix. The figure is in mV, so the model bench lists it under
as_printed.

**The sweep in Gray order was no faster.** Every point of the transistor code sweep falls back to gmin
stepping, because each code change flips the select lines and the steering tree. Sweeping the codes in Gray
order, one select line per step, still needed gmin stepping at all 64 points, and took no less time. The
model bench keeps the binary sweep and sweeps only the codes that the window can hold, three at a time.

**CI over its 30-minute aim.** With the model bench in the whole-chain rows and again in the planted segment
fault, `.ci/run` took 46.0 minutes on a fresh clone of c6956d8, against 36.2 minutes before. The model bench
spends about 12 CPU-minutes at each corner, 7 of them in its three code sweeps, whose points each need gmin
stepping. Sweeping only the window's codes and running the sweeps side by side keeps each model run near 3.5
minutes of wall time, but the sweeps cannot be dropped, since they are what the model is compared with.

**The planted segment fault voided the model bench.** In the CI run of commit 279d7f8 the model bench stopped
with an error under the planted segment fault, so the rounded residual row gave no value and the fault counted
as not caught. Its fault-rate draws spanned d = +/-2 %, and with the step doubled the trim range reaches about
3.2 %, so no drawn null lay beyond it. The draws now span the trim window and half as much again, from the
string's measured alpha. A scratch copy with the fault then ran the bench to the end at tt, and the rounded
residual read 21.86 mV against 12 mV.

## Modes

**A re-zero step after idle fell.** The first re-zero logic moved the code on the falling edge that ended a
check. idle reaches the logic through two flops, so a check whose second decision came after idle fell still
moved the code one edge later (logic bench, idle dropped 0.3 us into a check). The step is now applied two
falling edges after its check ends, when the synchronised idle and hold tell what they were at that edge, so
a check that either of them interrupted is dropped before it moves the code. A move then takes 8 us instead of
6 us.

**Re-zero residual read through the checks' shifts.** The idle bench first read the output 40 us after the
step with idle still high. The checks move the output by half a step either way each microsecond, so the
1 us average read 8.45 mV at tt where the code's own residual was 3.5 mV. The bench lowers idle 36 us after the
step, so the checks and their shifts have stopped when the residual is read, as a user does before reading
the output.

**Quick calibrations with arm A open.** The fault_flag row opens arm A through the calibrate bench's
arm_a_scale. `signoff sim` takes the parameters of every row that a bench serves, so `make calibrate` and the
plot runs calibrated with arm A open until each of them set `--at arm_a_scale=1`.

**Pairing on a knife edge.** Before the OA1 and OA2 headroom redesign the calibration at d = -1 % ended on code
52, whose output with the shift lay 0.05 mV below the comparator's trip point, and the model, 0.07 mV high
there, kept code 51. The same calibration at reltol 1e-4 also ended on code 52, so the difference was the
model's, not the solver's. With the redesigned op-amps the null moved by 0.5 mV and both end on code 51. The
pairing row stays exposed to a null within about 0.2 mV of a rounding threshold.

**Hold restart three edges late.** hold passes through two flops and the registered enable, so the analog
restarts on the third falling edge after hold falls and done rises 12.8 us after it, not 10 us. This was
kept: the start-up row holds at edge 10 after the restart, and the datasheet gives the 12.8 us.

**Re-zero shifts slower than a decision.** The CI run of commit 279d7f8 moved the code twice during the still
checks at ss_cold (rezero_still). The output before each decision of a check read about +0.2 mV and +9.5 mV at
code 32, where the settled shifts give -3.1 mV and +11.9 mV: each shift settles with a time constant of about
0.45 us, at every corner, and a decision comes 0.5 us after its shift changes, so the window at the decisions is
about 0.6 of a step. At tt and ff_hot the d = 0 null happened to lie inside that narrower window, and at ss_cold
it did before the OA1 and OA2 headroom redesign moved it by 0.6 mV. Not fixed in this design: the decisions
need about 1.5 us after each shift change, or the up shift should be a sink from node B, as fast as the down
shift, instead of a source into node A through OA1's loop.
