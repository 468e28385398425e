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

The drawn core. In its first layout the inverter that drives the injector's low switch (XMinvp)
sat at the far end of the upper row, so its output inj_n ran the whole 345 um of the channel. The
extraction put 2.8 fF between inj_n and mm_d. Each injected step swings inj_n by avdd, which kicked
the dummy output by -2.6 mV against a 39.4 mV step on sub (`signoff sim signoff/micpreamp.toml
trial --corner typical --at code=20`, extracted against `--schematic`), so the PGA saw the step
12 percent larger than on the schematic and the search kept a code about 1 dB low in gain. The
kept code follows the cap corner as it should, because the target scales with cap_cpara.

## Fix

The inverter now sits beside the injector switches, so inj_n and inj_h are short and stay away
from mm and mm_d. The kick on the dummy output fell to -0.13 to -0.20 percent of the active step
at the three corners (`signoff run signoff/fe_core.toml`, row dummy_kick, at most 0.5 percent),
and that row now guards the layout against the same slip.

In the rerun of the crossings on the circuits of commit 89c37b2 (`make -j3 crossings`, one run
each), every calibration at the five crossings meets the calibrated gain row, from -0.22 to -0.04
dB.
