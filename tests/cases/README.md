# Model test cases

These files were written by hand for tests/model/test_pranull.py, with values of the size that a model
bench run at tt prints. None of them comes from a simulation.

model_run/ is laid out as the model bench lays out its run folder, with only the lines that the bench reads.
The string's alpha, R01 and R02 at each tap follow the design equation with R01b = R02b = 5905.5 Ohm and a tap
spacing of 3 Ohm. The offset and ratio logs of seeds 101 to 103 stand for the bench's 30 mismatch seeds.
oa2_gain.txt holds OA2's input against its output in ngspice's wrdata layout, 100 dB with 0.05 uV at vmid.

sweep_window.txt is a code sweep of codes 28 to 35 in wrdata layout, and sweep_short.txt is the same sweep
cut short after code 33.
