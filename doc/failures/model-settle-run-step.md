# Model: long power-up runs through the settle mode

## What was seen

The long power-up deck of the model (`benches/model_settle.spice`) steps at most 20 us, so that a run of tens of seconds takes about as many seconds. Three problems came up on the way.

- With 20 us as the largest step from t = 0, the search kept codes 6, 15, 19, 20 and 21 over eight phases of a 10 Pa, 1 kHz tone at typical, where the calibration deck with 1 us steps keeps 20 and 21 at the two phases tried (-10 Pa at 22.5 and 112.5 degrees).
- The running integral of the output, which the deck carries for the measurement, failed the operating point ('Dynamic gmin stepping failed', then a transient operating point). With the integral left out the operating point was found. A leak of 1e5 to 1e9 Ohm beside the integral made no difference.
- With the clock left at 1 MHz after cal_done, a run took 2.0 s of CPU for each simulated second, against 1.2 s with the clock slowed.

## Cause

The solver steps over the settling of each trial when the largest step is 20 us and no breakpoint falls inside the trial, so the comparator samples a wrong step. The output of the model at its operating point is set only to within its TOhm conductances, and the integral of the output, with its gain of 1e12 Ohm or more, turned that noise into volts, so Newton could not converge. The clock source makes an event every half microsecond whether or not the logic uses it, and each event costs the solver time.

## Fix

A pulse source puts a breakpoint every 1 us until the clock slows at 700 us, which is after cal_done, and the search then keeps the same codes as the calibration deck (20 and 21 at the phases above). The integral's input is scaled by dvdd, which is 0 at the operating point. The clock source slows to 10 Hz at 700 us. At a 20 us step the offset of one case agreed with a 5 us step within 6 uV at 30 ms and 7 uV in the bump, and a 50 us step was 1.6 mV off.

## State

Fixed in the deck.
