Design review
=============

The plan was reviewed before any design work by readers who had no part in it. They worked concrete cases
through it at the worst corner, with real loads and parasitics, and reported only faults that they could show.
A second reading of the plan added S1 and S2, a review of the first landed design added R23 to R32, a review
of the third landing added R33 to R42, a later finding added R43, and a review of the plan's modes added M1 to M6. The table keeps each finding's failing case, its severity, the fix or the reason for none, the test or run that
covers it, and its state in this design. No limit of the specification was eased. A state of "open" means the
covering run has not been made yet; each such item is in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 25 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - OA2 at a noise gain near 105 with CF = 2 pF and 10 MHz of GBW settles with tau = 2.4 us at ss_cold;
       at d = +0.72 % the code-16 trial still reads +3.5 mV after 3 us and the search ends 30 mV off.
     - blocks residual
     - CF of 0.24 pF, OA2 decompensated with 74 MHz of GBW (73.5 MHz at ss_cold); five clocks per bit;
       residual read from 5 us after done.
     - step bench at tt (Recorded runs); calibrate rows
     - fixed at tt; the ss_cold step and the d = 0.66 % to 0.78 % calibrations are open
   * - R2
     - OA1 as a plain two-stage driving about 3 kOhm of string reaches only 55 to 63 dB.
     - blocks OA1 gain
     - folded-cascode first stage with cascoded pair
     - oa1_open_loop at every corner
     - fixed
   * - R3
     - With 80 dB at vmid and a 6 dB droop at the output extremes, the transfer bows by 0.21 % of full scale.
     - blocks nonlinearity
     - OA2 reaches 110 dB at vmid and droops 3.1 dB at vmid +/- 0.56 V at ss_cold; output Vdsat near 0.09 V
     - oa2_open_loop and linearity at every corner
     - fixed
   * - R4
     - At d = +/-1 % part of the code sweep lies beyond full scale, where OA2 clips, so steps there fail.
     - blocks code steps
     - steps are taken only between adjacent codes whose outputs lie within vmid +/- 0.5 V; the sweep prints
       how many codes fell outside
     - sweep
     - fixed
   * - R5
     - The noise budget gave OA2 0.7 uV rms, below the kit's flicker floor for a 1,000 um2 pair.
     - degrades margin
     - 1,200 um2 pair per side in weak inversion, degenerated mirror; 0.97 uV rms input-referred at tt
     - oa2_noise (Recorded runs); noise at every corner
     - fixed; the 80 uV stretch row stays unmet
   * - R6
     - A pfet_01v8 needs about 1.2 V of Vsg at ss_cold, so loads of that kind lose the first stage's gain
       above a common mode of 0.82 V.
     - blocks gain at ss_cold
     - pfet_01v8_lvt for diode-connected devices and cascodes that need headroom, in the bias mirror too
     - gain rows at ss_cold; the input common-mode sweeps are open
     - fixed; sweeps open
   * - R7
     - A code change parks the old slice at once while the new sink gate rises through six gates, which
       kicks nodes A and B.
     - degrades margin
     - nfet_01v8_lvt pass devices in the tree; 2.3 pF on the gn root
     - step bench at tt: 31 to 32 peaks at 483 mV and is 0.36 mV off at the decision; ss_cold open
     - fixed at tt; ss_cold open
   * - R8
     - The residual budget used the 12.5 mV step; at ss_cold it is 13.9 mV.
     - degrades margin
     - budget taken at the ss_cold step
     - crossing runs outside CI
     - open
   * - R9
     - An ideal 10 uA sink pulls the iref pin below ground during the vdd ramp, and en tracking vdd starts
       the hold before the bias exists.
     - degrades margin
     - the bench sink loses its current below 0.2 V; en rises after vdd is final; first decision on edge 10
     - calibrate at every corner; row iref_headroom
     - fixed for the sink and en; at ss_cold one mismatch sample still decides before OA1 has recovered
       from its start-up (open, see the residual row)
   * - R10
     - A dac_bridge at its default 1.0 V makes a kit inverter draw 29 uA at ff_hot.
     - degrades margin
     - every bridge's out_high is vdd
     - calibrate and supply
     - fixed
   * - R11
     - With mode and power-down undefined, a floating gp could leave a PMOS driver on.
     - degrades margin
     - mode sampled when en rises; oa1_core parks gp to vdd and gn to vss while en is low
     - logic bench; supply bench prints the current with en low
     - fixed
   * - R12
     - With L = 0.15 um a parked PMOS driver leaks 87 nA at ff_hot.
     - cosmetic
     - driver L of 0.5 um; 0.64 nA per parked slice at ff_hot
     - sweep at ff_hot at the end codes
     - open
   * - R13
     - OA1's feedback factor is close to 1, not 0.57, and node A also drives OA2.
     - cosmetic
     - OA1 stable at unity feedback; the stability bench breaks only the wires into each op-amp's inputs,
       OA2 at both inputs with a differential injection
     - stability
     - fixed
   * - R14
     - Sampling the comparator on its own firing edge reads the previous decision.
     - degrades margin
     - the comparator decides on the rising edge; the logic samples and applies on the falling edge
     - logic bench; calibrate
     - fixed
   * - R15
     - Absolute code steps would pass a reversed tap or tree bit order.
     - blocks the main function
     - the sweep's steps are signed
     - planted fault swapped_tree_select must fail code_step_min
     - fixed
   * - R16
     - A supply bench reading the source of vmid's divider counts the divider.
     - cosmetic
     - idd_ua is the current of the IP's vdd pin alone
     - supply
     - fixed
   * - R17
     - A diode-loaded 1,000 um2 pair gives 1.2 to 1.8 uV rms, so the output reaches 132 to 188 uV.
     - blocks noise
     - pair short and wide in weak inversion; long fold sources (gm 0.29 of the pair's, not the fifth the plan
       asks, because pfet_01v8 already runs at 0.22 V of gate bias at ss_cold); degenerated mirror
     - oa2_noise; noise at every corner
     - fixed
   * - R18
     - A second-stage driver not ratioed to its load gives 1.07 mV of systematic offset.
     - blocks drift
     - driver ratioed to its load; -18 uV at tt, moving 7 uV from -20 C to 85 C
     - oa2_offset without mismatch; drift
     - fixed
   * - R19
     - Loads that fit the headroom push OA2's offset sigma to 0.32 to 0.60 mV.
     - blocks OA2 offset
     - 1,200 um2 pair per side, pfet_01v8 fold sources of 2,400 um2
     - oa2_offset at every corner
     - fixed, with a thin margin
   * - R20
     - At 10 uA per side OA1 needs 30 to 60 pF of Miller capacitance, and res_generic_po has no substrate
       capacitance.
     - degrades margin
     - OA1 pair at 2.5 uA per side with 4.1 pF and 20 kOhm; spice/wire_loads.spice carries each poly body's
       substrate capacitance
     - stability with the wire loads
     - fixed
   * - R21
     - 45 calibration runs at 2.3 CPU-minutes fill a 30-minute CI on 8 cores.
     - degrades margin
     - KLU and a reltol of 3e-3 in the calibration transient; unity followers after the dac bridges; only
       the needed nodes are saved; no planted fault sits on a calibrate row
     - CI wall time in the README; calibration runs of 87 to 107 CPU-s (Pranull datasheet, Calibration runs)
     - fixed; CI took 27.4 minutes on a fresh clone of b0faa63, and 36.2 minutes on a fresh clone of
       604fe57, with the drawn core extracted and the start-up row added; the code sweep runs once for its
       rows and once for the planted tree fault. With the model bench, which runs again for the planted
       segment fault, it took 46.0 minutes on a fresh clone of c6956d8
   * - R22
     - White output noise reaches every comparator decision, and transients are silent.
     - degrades margin
     - the residual budget carries it and the model must draw it
     - model_residual
     - fixed; the model draws 1.62 to 2.00 mV rms of decision noise from .noise of the whole chain over
       1 Hz to 100 MHz, and its 99.73rd percentile is 18.01 mV at ss_cold (CI run of commit c6956d8)
   * - S1
     - The bench's iref sink worked below vss, so it would hide a mirror input without headroom at ss_cold.
     - degrades margin
     - the pin table states 0.2 V as the lowest iref voltage while en is high; the bench sink loses its
       current below it; from the first decision on the lvt input keeps the pin at 0.716 V or more
       (calibrate at ss_cold, d = -1 %, sample 1)
     - calibrate prints iref_pin_v; project row iref_headroom
     - fixed
   * - S2
     - A drawn core without the output slices lets DRC, LVS and the extracted runs pass on OA1's first stage
       alone.
     - degrades margin
     - the drawn core must hold output_slice with oa1_core, and OA1's extracted benches must run with the
       extracted slices
     - signoff/oa1.toml, which lists oa1_core and output_slice with their layouts
     - fixed; OA1 keeps 64.7 to 66.7 degrees with both cells extracted
   * - R23
     - Start-up ended on a slow tail when the output started above mid-rail: at ss_cold, sample 4, the search
       ended four codes low (-54.4 mV at d = +1 %, -61.2 mV at d = -1 %), because node A overshot above the
       range of OA1's cascoded pair and recovered at about 13 mV/us.
     - blocks residual_offset
     - OA1 redesigned (design K in the Pranull design notes, OA1): cascode gates on the tail, folding current
       1.5 times the tail, a 4 x 32/20 mirror per side with a pre-charge follower whose sense trips about
       0.1 V below the final mirror gate, and a pull-down on gp from en until the slices conduct
     - startup row at every corner; residual_offset; common-mode sweeps and recovery (Recorded runs)
     - fixed: the worst residual is 14.75 mV over 45 runs at three corners with the core extracted (CI run
       of 604fe57)
   * - R24
     - Both op-amps carry start-up pull-downs on their fold bias, yet no row showed start-up.
     - degrades margin
     - project row startup on benches/startup.sp: mode 0, code 32, the calibrate fixture's vdd ramp and en,
       d = -1 %, 0 and +1 %, 5 samples
     - startup
     - fixed: 0.03 to 0.62 mV over 45 runs at three corners with the core extracted (CI run of
       604fe57)
   * - R25
     - Once a block is drawn, its extracted capacitance and its entry in the estimated wire loads would both be
       simulated.
     - degrades margin
     - spice/wire_loads.spice now holds only the long nets between blocks, which no layout draws; the poly
       bodies' substrate capacitance moved to spice/poly_loads.spice
     - the README says which figures come from extracted netlists
     - fixed
   * - R26
     - `pranull` joins each dac_bridge to its kit buffer through an ideal unity follower that the README did not
       mention.
     - cosmetic
     - the README describes it as part of the simulation interface
     - README
     - fixed
   * - R27
     - A start-up check against vout 20 us after en read only 66 % of a 10 us tail, and ran only at d = +/-1 %.
     - degrades margin
     - the startup row compares vout and node A at edge 10 with their values 40 us after en, at d = -1 %, 0
       and +1 %, at most 1 mV; the residual budget carries a line for it, and the model draws it as the error
       that code 32 still carries at the first decision
     - startup; model bench (start-up error at edge 10, from its transient at reltol 1e-4)
     - fixed: the model's start-up term is 0.16 to 0.17 mV at tt (model bench)
   * - R28
     - OA1's folding sources carried 0.75 of the tail current, so a fully steered pair cut one branch off and
       the mirror gate recovered from 1.25 uA; gp's pull-down was capped at 3.75 uA.
     - blocks residual_offset
     - folding sources at 1.5 times the tail; gp pulled down from en by its own device until the slices
       conduct
     - oa1_recovery at ss_cold (Recorded runs); startup
     - fixed; node A recovers to 1 mV in 2.3 us after +0.2 V and 6.4 us after -0.4 V at ss_cold (Pranull
       recorded runs, OA1 recovery)
   * - R29
     - The model's offset sigmas would all be zero in a row without samples, and it had no start-up or kickback
       term.
     - degrades margin
     - the model's spreads from mismatch runs under its own fixed seeds; start-up and kickback terms from short
       transients
     - model_residual, model_agreement
     - fixed; the model bench runs the offset benches and the string under its own 30 seeds, and reads the
       start-up error, the settling left at a decision and the kickback from one whole-chain transient;
       agreement 0.36 mV at worst (ff_hot), residual 18.01 mV at worst (ss_cold), CI run of commit c6956d8
   * - R30
     - Magic extracts no capacitance from resistor layers and res_generic_po has no substrate capacitance, and
       RF's res_high_po bodies were tied to their own ends.
     - degrades margin
     - spice/poly_loads.spice keeps the R01, R02 and segment body capacitance; the RF bodies are tied to vss,
       where the kit's res_high_po model puts its own poly-to-substrate capacitance (half of each body's at
       each end)
     - stability on the extracted core; LVS
     - fixed; OA1 keeps 67.1 to 69.8 degrees with the drawn R01 and R02 (signoff/ratio_pair.toml)
   * - R31
     - A configuration of kind analog fails a row whose bench holds a listed cell with no layout.
     - blocks the analog rows
     - each analog configuration lists only its drawn cells, and benches/stability.sp includes the other leaf
       netlists itself
     - signoff/oa1.toml, oa2.toml, tia_feedback.toml, ratio_pair.toml
     - fixed; each configuration passes DRC, LVS and its row on the extracted netlist
   * - R32
     - The kit's res_high_po model was read as setting isnoisy=0, which would leave RF, OA2's degeneration
       resistors and OA1's zero resistor out of the noise figure.
     - degrades margin
     - none needed: the models that the benches load (the kit's combined continuous models) give res_high_po
       a plain r body with thermal noise, and isnoisy=0 appears there only in commented-out lines. It is set
       in the separate libs.ref model file, which no bench reads
     - noise at every corner
     - closed: the noise row already includes them, and the model bench checks RF's .noise density
       against 4kTR at every corner
   * - R33
     - Offset sigmas from 30 samples are about 13 % uncertain, so which netlist passes depends on its seeds;
       OA1's schematic figure at ss_cold had a one-sided 95 % bound of 0.36 mV against 0.3 mV.
     - degrades margin
     - size each op-amp so that the 95 % bound of a 300-sample sigma stays under 0.3 mV at ss_cold, and quote
       both netlists at the same corner with their bounds
     - 300-sample offset runs at ss_cold, schematic and extracted (Pranull recorded runs)
     - fixed: over 300 samples at ss_cold after the headroom redesign, OA1 reads 0.232 mV extracted and
       0.231 mV on the schematic, OA2 0.228 and 0.244 mV; the highest 95 % bound is 0.262 mV (OA2,
       schematic), with no resizing needed (Pranull recorded runs, Offset sigma over 300 samples)
   * - R34
     - OA1's fold-reference sink sat 41 mV above saturation at ss_cold, which left the pair 1.53 uA per side
       against 2.5 uA, and OA2's mirror sat 24 mV above it.
     - degrades margin
     - every bias leg 100 mV or more above saturation at ss_cold, and OA1's pair back at its design current
     - benches/bias_margin.sp at ss_cold (Pranull recorded runs, Saturation margins)
     - fixed: OA1's vbp1 family at half the current density, the tail recounted for 2.5 uA per side, a
       two-device mirror, and OA2's cascode bias diode at 1/4; every leg keeps 118.6 mV or more at ss_cold
       (benches/bias_margin.sp on the schematic, the lowest being OA1's mirror XM16), against 24 mV before
   * - R35
     - OA2's pair sources join on two 0.3 um metal2 bars fed from one via, about 25 uV of input offset.
     - degrades margin
     - strap the source bar in wide metal, or feed it from both ends and the centre
     - resistance extraction of the pair nets, recorded
     - open: not addressed in this design
   * - R36
     - R02 alternates one for one with R01's strips, and OA1's mirror and fold rows keep the same side left.
     - cosmetic
     - ABBA strips, and the second rows reversed
     - LVS and the ratio_pair row
     - open for R01 and R02, whose strips still alternate one for one; OA1's mirror row is now in ABBA order
       and its second folding row reversed
   * - R37
     - The merged slice sink was one wide device, whose corner threshold shift differs from its fingers'.
     - degrades margin
     - scripts/merge_fingers.py writes each merged device at its finger width with mult=N m=N
     - benches/slice_sink.sp in both configurations at ss_cold and ff_hot (Pranull recorded runs)
     - fixed: merged and drawn fingers agree to 0.01 uA (143.50 uA at ss_cold, 148.75 uA at ff_hot)
   * - R38
     - OA2's folding sources carry 18.4 uA against a 28.9 uA tail, so a fully steered pair starves a branch.
     - degrades margin
     - folding current at 1.3 times the tail, or a recovery record that shows the ratio harmless
     - benches/oa2_recovery.sp at tt, ss_cold and ff_hot (Pranull recorded runs, OA2 recovery)
     - recorded and kept: at ss_cold the starved folding node is back within 0.2 us of a 0.2 V push, and vout
       within 1 mV in 3.99 us, a time set by the output leaving the rail, which more folding current does not
       shorten; the code steps of a calibration leave at most 0.22 mV at the next decision at ss_cold (step
       bench on the extracted core)
   * - R39
     - The model agreement row cannot see the model's error terms, which move its figure by about 2.5 mV.
     - degrades margin
     - the model bench prints its agreement with the ideal law beside the real one, and pairs its final code
       and residual with calibrations without mismatch at tt
     - model_pairing_residual, model_pairing_code
     - fixed: the same final codes and residuals within 0.16 mV at tt (model bench); before the OA1 and OA2
       headroom redesign the d = -1 % calibration ended 0.05 mV inside the rounding threshold and the model
       picked the neighbouring code
   * - R40
     - The model's tests caught neither a dropped or doubled draw term nor a mutated parameter derivation, and
       accepted a code sweep cut short.
     - degrades margin
     - tests with known answers for each draw term and each derivation, from canned files in tests/cases/
     - make test (model tests)
     - fixed: each of 54 mutations fails at least one test
   * - R41
     - The model's kickback, start-up and settle terms were below what its transient resolves at reltol 3e-3.
     - cosmetic
     - the model's transient at reltol 1e-4
     - model bench
     - fixed: kickback -0.028 mV, start-up 0.16 mV and settle -0.095 % at tt
   * - R42
     - The iref_headroom row's text said "while en is high" but its bench reads from the first decision on.
     - cosmetic
     - the row's text says what the bench reads
     - README and datasheet
     - fixed; the R27 entry above now gives the model's start-up term
   * - R43
     - The stability bench's break moved OA1's input capacitance off node A and read 10 degrees high; one
       crossing had 53 degrees.
     - blocks a row
     - double injection; 33 kOhm zero resistor
     - stability; phase_margin_oa1_low_passives
     - fixed
   * - M1
     - A re-zero row that stepped d by 0.4 % asked for eight codes, not four.
     - blocks a row
     - d steps by 0.2 %, four codes
     - rezero at tt, ss_cold and ff_hot
     - fixed: four codes at every corner
   * - M2
     - A hold between a decision edge and the falling edge that samples it read a powered-down comparator as
       "below".
     - blocks a row
     - the logic synchronises hold, owns the analog enable, lowers it only on a falling edge whose decision it
       drops, and uses no decision before edge 10 after a restart
     - logic bench (hold 0.2 us after a decision edge, between edge 35 and 35.5, during a check); hold_return
     - fixed
   * - M3
     - With rounding the residual at 3 sigma is half a step plus the comparator's offset and decision noise,
       10.7 to 11.4 mV, so a 10 mV row is met only by silent transients.
     - degrades margin
     - the project's row at 12 mV, judged beside the model's 99.73rd percentile
     - residual_rounded; model_residual_rounded
     - fixed
   * - M4
     - A shift of exactly half of 0.1 % leaves the re-zero window narrower than the string's step, so some
       nulls toggle forever.
     - degrades margin
     - the shift sized from the measured step so that the window is a little wider than a step; two checks in
       a row move the code
     - shift_window; rezero_still; the model's dither rate
     - open: the static window is 1.07 to 1.08 steps, but each shift settles with a time constant of about
       0.45 us, so 0.5 us after its change a decision still carries about 2.7 mV of the previous shift and the
       window at the decisions is about 0.6 of a step; rezero_still misses at ss_cold (signoff/pending)
   * - M5
     - The new rows as first planned added 34 to 74 core-minutes to CI.
     - degrades margin
     - the fault cases by operating points, one whole-chain run at tt, short idle and hold runs
     - CI wall time in the README
     - fixed
   * - M6
     - A search that ends at an end code never compared that code, and with no bridge current about one part
       in eight ends mid-range.
     - cosmetic
     - one more decision at the end code after done, fault only beyond half a step; the bridge-top case stated
       as a limit
     - logic bench; fault_flag; fault_ends
     - fixed; the limit is in the Pranull datasheet (Modes)
