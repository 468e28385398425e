# Settle mode: calibrated gain in the bench's window

## What was seen

With the settle mode, the calibration bench's 1 kHz gain at typical without sound left the limit
of 0.5 dB (row gain_calibrated, -0.04 to -0.12 dB before the mode). The tone is measured 0.6 to
1.6 ms after cal_done, while the mode runs.

## Cause

The mode's high-pass corners sit near 80 Hz (PGA) and 100 Hz (mm) in the window, and the output
drifts there, by up to about 15 mV without sound as mm moves to the level of its settle section,
and by some hundred millivolts a millisecond with 10 Pa as the stored offset is cleared. A run of
b4d6b67 continued to 6.1 ms gave 96.6 mVp by peak to peak from 2.6 to 5.6 ms after cal_done, so the
mode costs about 0.2 dB while it runs, about twice what the two corners alone give.

## Attempts

All at typical, cpar 1.0, no sound, `signoff sim signoff/micpreamp.toml calibration --corner
typical --samples 0 --at cpar=1.0 --at sound=0`:

1. Peak to peak of the tone, as the bench measured before, sinks boosted until cal_done: +0.264 dB,
   code 20. The reading is not the gain, because the drift adds to the peak to peak.
2. Fit of the tone with an offset, a slope and a curvature in every run, same circuit: -1.055 dB.
   The sinks relaxed from the boost into the window, so the elements ran several times stronger
   than the 1/t law at its start.
3. Boost only while preset is high, eight sections, ten times the timer current into the sinks'
   diode (b4d6b67): -0.576 dB, and the same with reset pulsed 130 us after cal_done.
4. Half the sensing nodes' settle current (0fedbec): -0.537 dB, the best figure.

## State

The row is missed at typical by 0.04 dB, and the other corners and the parasitic sweep were not
run. A longer t1 would lower the corners in the window but slow the clearing of 10 Pa, which the
settle check already finds short at slow_cold. Measuring the tone later, where the mode's corners
are lower (tau above 10 ms from about 50 ms on), costs about 430 s of calibration run time for each
30 ms at the bench's 0.5 us step. The cause of the part of the loss that the corners do not explain
was not found.
