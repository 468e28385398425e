# Calibration: stop during the avdd ramp at slow_cold, cpar 1.3

## What was seen

In the clean-clone run of a0a9038, the calibration transient at slow_cold with cpar 1.3 stopped
with "Timestep too small" at 87.08 us, while avdd ramps (2.31 V of 3.0 V), so the row
gain_calibrated had no value there. The other eight runs of that row finished. The same deck,
rerun by hand to 90 us with `set ngdebug`, stopped at the same time with avdd reported as NaN,
the signature of an overshooting PSP iterate.

## Attempts

Three reduced decks each changed one part of the supply revision in a copy of that deck: the gate
capacitor on pbias replaced by a 20 pF capacitor, the cascodes' gates moved from bd to a filtered
copy of it, and the vbf bypass replaced by a 1 kOhm resistor. Each of the three finished past
90 us, so each only moved the stop, as earlier ramp stops did, and none names the cause.

## State

Open. The row stands in signoff/pending with this run. Counting the ramp stops over many runs, as
`make edge-stops` does for the search, is the next step.
