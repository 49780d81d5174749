# Pranull datasheet

Pranull reads a piezoresistive bridge in current mode and trims its own zero at power-up. This page gives the
transistor-level design on SKY130 with its drawn core. OA1's first stage (oa1_core), the 64 output slices,
OA2, RF with CF (tia_feedback) and R01 with R02 (ratio_pair) are drawn, and every whole-chain row simulates
their extracted netlists. The bias mirror, the steering tree, the trim segment and the comparator are still
simulated from their xschem schematics, with junction areas, the estimated wire loads of the long nets
between blocks (spice/wire_loads.spice) and the poly bodies' substrate capacitance (spice/poly_loads.spice).
signoff prints such rows as "met on the schematic", since part of the chain is not drawn.

## Operation

At power-up the mirror drives I0 = 100 uA into the bridge and the two loops come up: OA1 holds node A at
vmid through the slice selected by the code, and OA2 holds node B at node A through RF. Code 32 is applied
from en. Six decisions on rising clock edges 10 to 35 after en set the code one bit at a time, and done rises
on the falling edge after edge 35. The figure below is a calibration at tt with the sensor 0.5 % out of balance
(run `make calibrate` at commit 604fe57, which ends on code 21 with -10.0 mV of residual).

![Start-up calibration at tt](calibration.png)

The code sweep with the code on pins shows the transfer that the search walks along. The shaded band is the
+/-0.5 V window in which the code-step rows are judged.

![Output against code at tt](code_sweep.png)

Both plots are written by scripts/plot_datasheet.py (`make plots`, which needs matplotlib) from the sweep
bench at tt and the calibration above.

## Specification rows

Every figure below is from the CI run of commit 604fe57 (`.ci/run` on a fresh clone, which runs
`signoff run` on every configuration in signoff/), read from its spec/table.md and run logs. Worst is over the
corners named, and over 5 or 30 mismatch samples where the row asks for them. Corners: tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -20 C, high resistance and capacitance) and ff_hot (ff, 1.98 V, 85 C, low resistance and
capacitance).

| Row | Limit | Worst | Unit | Where | Least | Status |
|---|---|---|---|---|---|---|
| Residual output offset after calibration, d = -1 % to +1 %, mismatch | at most 25 | 14.75 | mV | tt d = -1 % sample 2 | 0.57 | met (stretch of 15 met) |
| Calibration done after en, 1 MHz clock | at most 40 | 34.80 | us | every run | 34.80 | met |
| Start-up over by edge 10, code 32 on the pins | at most 1 | 0.62 | mV | ss_cold d = +1 % sample 1 | 0.03 | met (project row) |
| Nonlinearity over +/-2 % dR/R, share of full scale | at most 0.1 | 0.00057 | % | ss_cold | 0.00025 | met |
| Smallest signed code step within vmid +/- 0.5 V | at least 10 | 12.34 | mV | tt | | met |
| Largest signed code step within vmid +/- 0.5 V | at most 15 | 13.14 | mV | tt | | met |
| Phase margin of OA1 in the INIC loop | at least 55 | 62.8 | deg | ff_hot | 67.2 | met |
| Phase margin of OA2 in the transimpedance loop | at least 55 | 91.7 | deg | ff_hot | 94.5 | met |
| Output noise 1 Hz to 1 kHz, .noise | at most 150 | 110.3 | uV | ff_hot | 102.1 | met (stretch of 80 missed) |
| Offset drift -20 C to 85 C, code held from 27 C, mismatch | at most 30 | 1.14 | mV | tt sample 2 | 0.24 | met |
| Supply current after calibration, vdd pin alone | at most 700 | 326.6 | uA | tt | | met |
| OA1 open-loop gain, taps 0, 31 and 63 | at least 80 | 83.9 | dB | ss_cold | 85.8 | met |
| OA2 open-loop gain, output at vmid and vmid +/- 0.5 V | at least 80 | 108.6 | dB | ss_cold | 109.6 | met |
| OA1 offset sigma, 30 samples | at most 0.3 | 0.180 | mV | ss_cold | 0.170 | met |
| OA2 offset sigma, 30 samples | at most 0.3 | 0.227 | mV | ss_cold | 0.225 | met |
| Comparator offset sigma, 30 samples | at most 3 | 1.10 | mV | ff_hot | 1.02 | met |
| Lowest iref pin voltage from the first decision on | at least 0.2 | 0.723 | V | ss_cold d = -1 % sample 1 | | met (project row) |
| Calibration logic bench, failures | at most 0 | 0 | | Icarus | | met |
| Calibration logic bench, checks | at least 64 | 706 | | Icarus | | met |
| Logic after the stock flow, setup slack | at least 0 | 297.7 | ns | slow corner | | met |
| Logic after the stock flow, hold slack | at least 0 | 0.143 | ns | fast corner | | met |
| Logic after the stock flow, route violations | at most 0 | 0 | | | | met |
| Model agreement with the transistors | at most 10 | | mV | | | not built |
| Model residual, 99.73rd percentile | at most 25 | | mV | | | not built |

The worst residual, start-up error and output noise at each corner:

| Corner | Residual (mV) | Start-up error (mV) | Output noise (uV rms) |
|---|---|---|---|
| tt | 14.75 | 0.43 | 106.4 |
| ss_cold | 13.70 | 0.62 | 102.1 |
| ff_hot | 12.79 | 0.53 | 110.3 |

Every residual is negative (from -14.75 to -0.57 mV): the search keeps the last code whose output lies below
mid-rail, so the residual lies within one step below it. The noise figure is a `.noise` analysis of the whole
chain. The kit's res_high_po model in the combined models that the benches load has a noisy body, so RF, OA2's
degeneration resistors and OA1's zero resistor are in it.

The offset sigmas come from the extracted netlists, where each finger draws its own mismatch, and are lower
than the schematic's 0.251 mV (OA1) and 0.283 mV (OA2) at ff_hot. The kit scales each device's mismatch by
its own area, so both netlists model the same spread, and an estimate from 30 samples is itself uncertain by
about 13 %.

## Drawn blocks

Each drawn block has its own configuration of kind analog, which judges DRC (the kit's KLayout deck and
Magic's full rules), LVS, the capacitance extraction and the phase margin of the loop that the block closes,
with that block extracted and the rest from schematics. Figures from the same CI run:

| Configuration | Cells | Area (um2) | Wiring (fF) | Phase margin tt / ss_cold / ff_hot (deg) | Verdict |
|---|---|---|---|---|---|
| signoff/oa1.toml | oa1_core, output_slice | 71,592 and 293 | 4,913 and 61 | OA1 66.7 / 66.6 / 64.7 | PASS |
| signoff/oa2.toml | oa2 | 20,325 | 2,308 | OA2 92.3 / 93.8 / 91.0 | PASS, layout fault caught |
| signoff/tia_feedback.toml | tia_feedback | 3,980 | 34 | OA2 94.9 / 97.0 / 93.4 | PASS |
| signoff/ratio_pair.toml | ratio_pair | 49,795 | 335 | OA1 69.4 / 69.8 / 67.1 | PASS |

The planted layout fault leaves the gate of one half of OA2's input pair unconnected in layout/oa2.tcl, and
LVS fails on it. The whole chain reads the output slice with its parallel fingers merged
(scripts/merge_fingers.py), with every capacitor that Magic extracted.

| oa1_core | oa2 |
|---|---|
| ![oa1_core](oa1_core_layout.png) | ![oa2](oa2_layout.png) |

| ratio_pair | tia_feedback | output_slice |
|---|---|---|
| ![ratio_pair](ratio_pair_layout.png) | ![tia_feedback](tia_feedback_layout.png) | ![output_slice](output_slice_layout.png) |

The plots are written by scripts/plot_layout.py (`make layout-plots`).

## Supply and power-down

The supply bench reads the IP's own vdd pin while it calibrates. After done it draws 326.6 uA at tt (CI run of commit 604fe57), of which
110 uA are the bridge current and the reference. With en low every block is off: the bias mirror parks its
gates, oa1_core parks gp at vdd and gn at vss, and the comparator holds out low. The supply bench also prints
the current with vdd final and en still low (`idd_en_low_ua`), 0.36 uA at tt in the same run.
