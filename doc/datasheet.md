# Pranull datasheet

Pranull reads a piezoresistive bridge in current mode and trims its own zero at power-up. This page gives the
first transistor-level cut on SKY130: every figure is from the xschem schematics and the hand-written levels
above them, with junction areas and the estimated wire loads of spice/wire_loads.spice. No layout is drawn
yet, so no figure is from an extracted netlist.

## Operation

At power-up the mirror drives I0 = 100 uA into the bridge and the two loops come up: OA1 holds node A at
vmid through the slice selected by the code, and OA2 holds node B at node A through RF. Code 32 is applied
from en. Six decisions on rising clock edges 10 to 35 after en set the code one bit at a time, and done rises
on the falling edge after edge 35. The figure below is a calibration at tt with the sensor 0.5 % out of balance
(run `make calibrate`, which ends on code 21 with -9.7 mV of residual).

![Start-up calibration at tt](calibration.png)

The code sweep with the code on pins shows the transfer that the search walks along. The shaded band is the
+/-0.5 V window in which the code-step rows are judged.

![Output against code at tt](code_sweep.png)

Both plots are written by scripts/plot_datasheet.py (`make plots`) from the sweep bench at tt and the
calibration above.

## Specification rows

The rows below, other than the residual, calibration-time and iref rows, are from a whole
`signoff run signoff/pranull.toml` (its spec/table.md) made on this version's benches. The calibration bench
changed after that run (XSPICE's trtol back at 1), so those three rows come from `signoff sim` runs of the
calibrate bench made afterwards, at every corner with its 5 fixed-seed samples at d = -1 %, 0 and +1 %. Worst
is over the corners named, and over 5 or 30 mismatch samples where the row asks for them. Corners: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -20 C, high resistance and capacitance) and ff_hot (ff, 1.98 V, 85 C, low
resistance and capacitance). CI prints the whole table again on every run.

| Row | Limit | Worst | Unit | Where | Least | Status |
|---|---|---|---|---|---|---|
| Residual output offset after calibration, d = -1 % to +1 %, mismatch | at most 25 | 61.20 | mV | ss_cold d = -1 % sample 4 | 0.71 | missed at ss_cold |
| Residual output offset, tt and ff_hot only | at most 25 | 12.06 | mV | tt d = +1 % sample 1 | 1.12 | met at tt and ff_hot |
| Calibration done after en, 1 MHz clock | at most 40 | 34.80 | us | every run | 34.80 | met |
| Nonlinearity over +/-2 % dR/R, share of full scale | at most 0.1 | 0.000515 | % | ss_cold | 0.00025 | met |
| Smallest signed code step within vmid +/- 0.5 V | at least 10 | 12.34 | mV | tt | | met |
| Largest signed code step within vmid +/- 0.5 V | at most 15 | 13.14 | mV | tt | | met |
| Phase margin of OA1 in the INIC loop | at least 55 | 73.4 | deg | ff_hot | 87.0 | met |
| Phase margin of OA2 in the transimpedance loop | at least 55 | 94.4 | deg | ff_hot | 98.4 | met |
| Output noise 1 Hz to 1 kHz, .noise | at most 150 | 110.6 | uV | ff_hot | 101.6 | met (stretch of 80 missed) |
| Offset drift -20 C to 85 C, code held from 27 C, mismatch | at most 30 | 1.74 | mV | tt sample 4 | 0.38 | met |
| Supply current after calibration, vdd pin alone | at most 700 | 302.5 | uA | tt | | met |
| OA1 open-loop gain, taps 0, 31 and 63 | at least 80 | 92.5 | dB | ff_hot | 102.0 | met |
| OA2 open-loop gain, output at vmid and vmid +/- 0.5 V | at least 80 | 109.4 | dB | ss_cold | 109.9 | met |
| OA1 offset sigma, 30 samples | at most 0.3 | 0.251 | mV | ff_hot | 0.247 | met |
| OA2 offset sigma, 30 samples | at most 0.3 | 0.283 | mV | ff_hot | 0.275 | met |
| Comparator offset sigma, 30 samples | at most 3 | 1.10 | mV | ff_hot | 1.02 | met |
| Lowest iref pin voltage from the first decision on | at least 0.2 | 0.716 | V | ss_cold d = -1 % sample 1 | | met (project row) |
| Calibration logic bench, failures | at most 0 | 0 | | Icarus | | met |
| Calibration logic bench, checks | at least 64 | 706 | | Icarus | | met |
| Logic after the stock flow, setup slack | at least 0 | 297.7 | ns | slow corner | | met |
| Logic after the stock flow, hold slack | at least 0 | 0.143 | ns | fast corner | | met |
| Logic after the stock flow, route violations | at most 0 | 0 | | | | met |
| Model agreement with the transistors | at most 10 | | mV | | | not built |
| Model residual, 99.73rd percentile | at most 25 | | mV | | | not built |

At ss_cold, sample 4 ends four codes low at both ends of the range (61.2 mV at
d = -1 % and 54.4 mV at +1 %), because OA1 has not recovered from its start-up when the first decisions are
made; the design notes give the mechanism (Calibration at ss_cold with mismatch sample 4). Every other run
at ss_cold lies within 13.9 mV.

## Calibration runs

| Corner | d | Residual (mV) | Final code | CPU time (s) |
|---|---|---|---|---|
| tt | +0.5 % | -9.67 | 21 | 98 |
| ss_cold | +0.5 % | -10.49 | 21 | 87 |
| ff_hot | +0.5 % | -8.40 | 21 | 107 |

Each run is one `signoff sim signoff/pranull.toml calibrate --corner CORNER --samples 0 --at imbalance=0.005`,
without mismatch. The CPU time is the user time of that command, with other runs sharing the machine.

## Supply and power-down

The supply bench reads the IP's own vdd pin while it calibrates. After done it draws 302.5 uA at tt, of which
110 uA are the bridge current and the reference. With en low every block is off: the bias mirror parks its
gates, oa1_core parks gp at vdd and gn at vss, and the comparator holds out low. The supply bench also prints
the current with vdd final and en still low (`idd_en_low_ua`).
