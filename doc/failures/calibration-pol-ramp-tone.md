# Calibration: tone read under a rising polarisation

## What was seen

In the calibration_pol_ramp case of the crossings, the polarisation source ramps to 10 V over 6 ms
and reaches bp through 1 GOhm into 100 pF. The row gain_calibrated read +4.79 dB at typical and
+4.73 dB at ss_hot_low_supply, while the search found the codes of the runs without the ramp (19
and 23).

## Cause

bp still rises by about 26 mV/ms in the tone window (1.1 to 2.1 ms), and the output follows it with
the gain of the signal, about 0.25 V/ms. The testbench takes half the peak to peak of the output
difference over that window as the tone, so the drift is read as gain.

## Fix

With a nonzero pol_ramp the control block of the calibration testbench fits the output difference
over the same window with an offset, a slope, a curvature and the 1 kHz sine, and takes the sine's
amplitude as the tone. It also prints the slope as drift_mv_per_ms. With the default pol_ramp of 0
the fit is skipped, so the netlist and figures of every other calibration run stay as they were.
The runs were made with `signoff sim signoff/crossings/micpreamp.toml calibration --corner CORNER -j 1
--at cpar=1.0 --at sound=0 --samples 0 --at pol_ramp=6m`.

| Measurement of the tone | typical | ss_hot_low_supply |
|---|---|---|
| Half the peak to peak (before) | +4.7928 dB | +4.7323 dB |
| Offset, slope and sine (not kept) | -0.0043 dB | -0.0612 dB |
| Offset, slope, curvature and sine (kept) | -0.0359 dB | -0.0930 dB |

The fit with a slope alone left 1.5 mV rms of residual at ss_hot_low_supply, because the rise of bp
speeds up through the window. The curvature took it to 2 uV. Fitted offline to the same waveform of
the run without the ramp at ss_hot_low_supply (code 23), the kept fit gives -0.0942 dB, within
0.0012 dB of the run with the ramp. Half the peak to peak of that run reads -0.1371 dB, because its
output also drifts slightly after the search. The drift was 260 mV/ms at typical and 234 mV/ms at
ss_hot_low_supply.
