# Recorded runs

These runs lie outside the specification's rows. Each is a make target on benches/records.toml, run on the
transistor-level schematic with the estimated wire loads, and its figures are copied here from the run's log.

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
