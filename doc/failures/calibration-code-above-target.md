# Calibration keeps a code above the one that meets the target

## What was seen

At the range crossings, every calibration run that finished kept a gain code 4 or 5 steps above
the code that meets the target, and missed the calibrated gain row. The code that meets the target
was found from the path testbench's error before trim at code 16 and the array testbench's gain
of each code at the same crossing. Runs of `make crossings` on commit 1bb9fe7, cpar 1.0, in
silence:

| Crossing | Code kept | Code that meets the target | Gain error after calibration (dB) |
|---|---|---|---|
| ss_hot_low_supply | 29 | 25 (array from ss_cold_high_avdd, array stopped here) | -0.82 |
| ff_hot_low_supply | 22 | 17 | -1.15 |
| ss_cold_passives_bcs | 22 | 17 | -1.12 |
| ff_hot_passives_wcs | 29 | 25 | -0.85 |

The main corners run through the same configuration miss in the same way (`signoff sim
signoff/crossings/micpreamp.toml calibration --corner typical --at cpar=1.0 --at sound=0 --samples
0`, and the same at fast_hot): code 25 and -0.86 dB at typical, code 22 and -1.15 dB at fast_hot.
The kept code follows the cap corner alone (22 with cap bcs, 29 with cap wcs, 25 at typical),
whatever the MOS corner, the supplies and the temperature. The error is therefore not caused by
the crossings.

## Cause

Not found. The open items give calibrated errors of -0.17 to -0.13 dB from runs recorded before
several later changes, among them the extracted follower core in every testbench, so the shift
came with one of them. The path and array testbenches hold a fixed code and do not see it.

## Attempts

None. The circuits were not changed in these runs.
