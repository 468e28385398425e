# Records on the Verilog-A model

These records are too long for the transistor runs of CI, so they are run on the Verilog-A model
with the parameters that the model bench fitted at each corner. Every figure below comes from the
model. The transistor figures beside them come from "MEMS microphone front end" (section Results),
from the model bench's own transistor runs, and from the raw file of the THD bench at typical.

## How they were run

`make model-records` runs the model bench through `signoff sim` at each corner and then the
records script on the card that it fitted:

```
signoff sim signoff/micpreamp.toml model --corner CORNER
python3 scripts/model_records.py --card RUN/CORNER/micpreamp_fitted.model --out build/model_records/CORNER
```

The figures below were made by `make model-records` on the follower of 1600/0.75 um and the
model that carries the settle mode with the parameters of its law, in the work tree that was
committed with them. Only the power-up calibration with a tone changed when the mode was added.
The section on the offset after a loud power-up was made by `make settle-record`.

The power-up records with a tone and the offset record were made with the settle mode's stated
law in the model. The front end as built has no settle mode, and the model bench now writes the
mode's strengths as 0, so these two sections describe that law and not the product. The transistor
calibration bench gives the product's offset (row offset_after_sound, open).

`RUN` is the model bench's run folder (spec/model under the configuration's build folder), and
the script takes the corner's supplies, temperature and cap corner from the header.spice there.
It leaves out the sign-off options of that header. Their rshunt of 1 POhm to ground moves the
model's TOhm nodes after preset opens, and with those options the THD at 1 Pa read -88 dB at
typical on a scratch card, from that drift alone. One
records run takes about 10 s on one core. No record failed.

## Agreement with the transistors

The model bench calibrates the model with mic_cal through d_cosim and compares its 1 kHz gain at
the code found with an .ac of the whole front end on transistors at that code.

| Corner | Code | Model gain (dB) | Transistor gain (dB) | gain_delta_db | Model noise (uV) | Transistor noise (uV) |
|---|---|---|---|---|---|---|
| typical | 20 | 19.951 | 19.951 | -0.0006 | 6.207 | 6.202 |
| slow_cold | 24 | 19.068 | 19.069 | -0.0003 | 6.016 | 6.018 |
| fast_hot | 16 | 20.906 | 20.907 | -0.0009 | 6.760 | 6.750 |

The noise is A-weighted from 20 Hz to 20 kHz and referred to V_M, from .noise with the clock
stopped in both cases. The fitted noise is referred to V_M at the calibrated code, so this column
checks the fit and the model's noise sources, not a prediction at another code.

## Response from 20 Hz to 20 kHz at the code extremes

| Corner | Code | Gain at 20 Hz (dB) | Gain at 1 kHz (dB) | Gain at 20 kHz (dB) | Ripple over the band (dB) |
|---|---|---|---|---|---|
| typical | 0 | 26.414 | 26.414 | 26.410 | 0.005 |
| typical | 31 | 17.748 | 17.748 | 17.747 | 0.001 |
| slow_cold | 0 | 26.381 | 26.381 | 26.376 | 0.005 |
| slow_cold | 31 | 17.735 | 17.735 | 17.734 | 0.001 |
| fast_hot | 0 | 26.389 | 26.404 | 26.399 | 0.013 |
| fast_hot | 31 | 17.738 | 17.741 | 17.740 | 0.002 |

The transistor response bench reads 17.53 dB at 1 kHz and code 31 at typical. The model's low
corner lies below the transistors' (0.020 against 0.127 Hz at typical) because the transistor
benches hold the sensing nodes at vb_in through 1 TOhm and the model does not.

## THD against level at code 16

| Level (Pa) | typical (dB) | slow_cold (dB) | fast_hot (dB) |
|---|---|---|---|
| 1 | -118.0 | -120.0 | -115.9 |
| 2 | -112.7 | -114.4 | -110.9 |
| 5 | -104.5 | -106.1 | -103.0 |
| 10 | -97.3 | -99.3 | -96.1 |
| 15 | -88.7 | -83.7 | -89.5 |
| 20 | -47.7 | -47.0 | -52.1 |

The model's distortion has two sources. The OTA's static compression is fitted from a DC sweep of
the OTA in resistive feedback, with a knee where the CMFB pairs saturate near 0.95 V a side. The
core capacitance on the sensing node falls by about 1 fF per volt above vb_in (an .ac of the core
100 mV either side of vb_in), which gives the second harmonic. At 20 Pa the model reads -47.7 dB at
typical and -47.0 dB at slow_cold, against -46.7 dB (third harmonic -48.0, fifth -52.6 dB) and
-45.6 dB on the transistors. At 10 Pa the model reads -97 dB, while the transistors read -76 to
-77 dB with a second harmonic of -80 dB. The model misses that second harmonic, whose source was
not found, so its THD below 20 Pa is not a prediction of the transistors.

## SNDR at 1 Pa and 10 Pa from a long spectrum

The input noise is a seeded waveform (seed 1) with the fitted density of the four groups from 10 Hz
up, added to V_M, because ngspice devices are silent in transient. The spectrum covers the last
229 periods of a 0.25 s run at code 16 with a 5 us step. The straight part of the output's slow
drift is fitted together with the tone and removed, the record is windowed with a four-term
Blackman-Harris window, and the SNDR counts everything from 20 Hz to 20 kHz but the tone's main
lobe.

| Level (Pa) | typical (dB / dBA) | slow_cold (dB / dBA) | fast_hot (dB / dBA) |
|---|---|---|---|
| 1 | 58.5 / 61.3 | 58.8 / 61.6 | 57.3 / 60.6 |
| 10 | 78.4 / 81.0 | 78.6 / 81.3 | 77.3 / 80.3 |

The transistors' SNR at 1 Pa from .noise is 60.42 dBA at fast_hot in the clean-clone run of commit 0f6dd47. At
10 Pa the model's SNDR is bound by its noise, and it would be lower on transistors, whose second
harmonic lies near -80 dB.

## Power-up calibration with a 10 Pa tone present

The tone is present from t = 0 in either polarity, with the supply and reset instants of the
transistor calibration bench, so the search and the last autozero meet the tone at the same phase.
The gain error and the offset are read over the millisecond from 31.1 to 32.1 ms, about 30.6 ms
after cal_done, when the settle mode has cleared what the last autozero and the release of preset
stored.

| Corner | Sound | Code | Gain error (dB) | Output offset (mV) |
|---|---|---|---|---|
| typical | +10 | 19 | 0.177 | 3.41 |
| typical | -10 | 21 | -0.278 | -3.59 |
| slow_cold | +10 | 23 | 0.100 | 2.83 |
| slow_cold | -10 | 25 | -0.311 | -3.02 |
| fast_hot | +10 | 16 | -0.015 | 4.23 |
| fast_hot | -10 | 17 | -0.266 | -4.29 |

On transistors the offset lies between -83.1 and +82.8 mV at typical and slow_cold, and the gain
error between -0.29 and +0.12 dB (clean-clone run of commit 0f6dd47), measured 0.6 to 1.6 ms after
cal_done on a circuit without the settle mode. Before the model carried the mode it gave 86.6 and
-82.1 mV at typical at the same phase. The codes are the same as then, and the gain errors moved
by at most 0.006 dB.

## Offset after a loud power-up

A 10 Pa, 1 kHz tone is present from t = 0, so the release of preset and the last autozero store
its value at the phase that the tone has against the clock. Eight phases from 0 to 157.5 degrees,
each in both polarities, cover the period in steps of 22.5 degrees. Each run calibrates the model
with mic_cal through d_cosim and goes on through the settle mode at a step of 20 us, and the mean
of the differential output over each period of the tone is taken from its running integral. The
offset is the largest of those means from 30 ms after cal_done to the end of the run. The bump is
the largest move of the mean away from its value at 30 ms, which is where a charge left on mm
shows, and the charge left on mm is its mean at 30 ms less vb_in. With the mode off, the move
also holds the decay of the offset that the last autozero stored.

A charge left on mm peaks at the output after ln(a/b) ab/(a - b), where a is mm's time constant
and b the PGA's at the silent code, both without the settle mode. Each run lasts twice that time
after cal_done. That is less than several of mm's time constants at these corners (44 s at
typical, 66 s at slow_cold), and it reaches the bump's peak. The settle mode uses the parameters
of its fading law (see the model's user guide), because the circuit that the model bench
simulates has no settle element yet, so the figures hold for that law and not yet for the circuit.

Made by `make settle-record` on the model, deck and scripts of commit 650c86e.

| Corner | Settle mode | mm (s) | PGA (s) | Run to (s) | Worst offset from 30 ms (mV) | Worst bump (mV) |
|---|---|---|---|---|---|---|
| typical | on | 44.2 | 8.2 | 33.9 | -5.51 | 7.22 |
| slow_cold | on | 66.0 | 19.2 | 66.9 | 4.46 | -6.02 |
| typical | off | 44.2 | 8.2 | 33.9 | 981.35 | -1027.76 |

| Corner | Settle mode | Sound (Pa) | Phase (deg) | Code | Offset from 30 ms (mV) | At (s) | Offset at 30 ms (mV) | Bump (mV) | Bump at (s) | Left on mm at 30 ms (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | on | +10 | 0 | 19 | 3.69 | 0.030 | 3.65 | -5.78 | 0.25 | -0.244 |
| typical | on | -10 | 0 | 21 | -3.88 | 0.030 | -3.85 | 5.80 | 0.25 | 0.244 |
| typical | on | +10 | 22.5 | 19 | -2.12 | 0.252 | 1.97 | -4.08 | 0.25 | -0.123 |
| typical | on | -10 | 22.5 | 21 | -2.10 | 0.030 | -2.07 | 4.02 | 0.25 | 0.123 |
| typical | on | +10 | 45 | 19 | -2.04 | 0.252 | -0.02 | -2.03 | 0.25 | 0.016 |
| typical | on | -10 | 45 | 21 | 1.87 | 0.252 | 0.02 | 1.85 | 0.25 | -0.016 |
| typical | on | +10 | 67.5 | 20 | -2.24 | 0.030 | -2.05 | 3.07 | 0.25 | 0.153 |
| typical | on | -10 | 67.5 | 20 | 2.24 | 0.030 | 2.05 | -3.07 | 0.25 | -0.153 |
| typical | on | +10 | 90 | 20 | -3.89 | 0.030 | -3.77 | 5.11 | 0.25 | 0.267 |
| typical | on | -10 | 90 | 20 | 3.89 | 0.030 | 3.77 | -5.11 | 0.25 | -0.267 |
| typical | on | +10 | 112.5 | 20 | -5.00 | 0.030 | -4.92 | 6.54 | 0.25 | 0.340 |
| typical | on | -10 | 112.5 | 20 | 5.00 | 0.030 | 4.92 | -6.54 | 0.25 | -0.340 |
| typical | on | +10 | 135 | 21 | -5.51 | 0.030 | -5.47 | 7.22 | 0.25 | 0.362 |
| typical | on | -10 | 135 | 20 | 5.38 | 0.030 | 5.32 | -7.15 | 0.25 | -0.362 |
| typical | on | +10 | 157.5 | 21 | -5.08 | 0.030 | -5.05 | 6.94 | 0.25 | 0.328 |
| typical | on | -10 | 157.5 | 20 | 4.96 | 0.030 | 4.91 | -6.89 | 0.25 | -0.328 |
| slow_cold | on | +10 | 0 | 23 | 3.08 | 0.030 | 3.04 | -4.90 | 0.25 | -0.145 |
| slow_cold | on | -10 | 0 | 25 | -3.28 | 0.030 | -3.26 | 4.98 | 0.25 | 0.145 |
| slow_cold | on | +10 | 22.5 | 23 | -1.85 | 0.252 | 1.66 | -3.51 | 0.25 | -0.072 |
| slow_cold | on | -10 | 22.5 | 24 | 1.78 | 0.252 | -1.72 | 3.50 | 0.25 | 0.072 |
| slow_cold | on | +10 | 45 | 23 | -1.78 | 0.252 | 0.03 | -1.81 | 0.25 | 0.012 |
| slow_cold | on | -10 | 45 | 24 | 1.71 | 0.252 | -0.04 | 1.75 | 0.25 | -0.012 |
| slow_cold | on | +10 | 67.5 | 23 | -1.78 | 0.030 | -1.60 | 2.53 | 0.25 | 0.094 |
| slow_cold | on | -10 | 67.5 | 24 | 1.82 | 0.030 | 1.65 | -2.55 | 0.25 | -0.094 |
| slow_cold | on | +10 | 90 | 23 | -3.11 | 0.030 | -2.99 | 4.22 | 0.25 | 0.162 |
| slow_cold | on | -10 | 90 | 24 | 3.19 | 0.030 | 3.09 | -4.27 | 0.25 | -0.162 |
| slow_cold | on | +10 | 112.5 | 24 | -4.13 | 0.030 | -4.06 | 5.48 | 0.25 | 0.206 |
| slow_cold | on | -10 | 112.5 | 24 | 4.13 | 0.030 | 4.06 | -5.48 | 0.25 | -0.206 |
| slow_cold | on | +10 | 135 | 24 | -4.46 | 0.030 | -4.41 | 6.02 | 0.25 | 0.218 |
| slow_cold | on | -10 | 135 | 24 | 4.46 | 0.030 | 4.41 | -6.02 | 0.25 | -0.218 |
| slow_cold | on | +10 | 157.5 | 25 | -4.26 | 0.030 | -4.23 | 5.90 | 0.25 | 0.197 |
| slow_cold | on | -10 | 157.5 | 23 | 4.01 | 0.030 | 3.96 | -5.76 | 0.25 | -0.197 |
| typical | off | +10 | 0 | 19 | 86.49 | 0.030 | 86.49 | -47.49 | 33.87 | -51.730 |
| typical | off | -10 | 0 | 21 | -82.11 | 0.030 | -82.11 | 40.69 | 33.87 | 51.733 |
| typical | off | +10 | 22.5 | 19 | 465.98 | 0.030 | 465.98 | -445.73 | 33.87 | -27.425 |
| typical | off | -10 | 22.5 | 21 | -442.47 | 0.030 | -442.47 | 420.64 | 33.87 | 27.427 |
| typical | off | +10 | 45 | 19 | 773.91 | 0.030 | 773.91 | -775.51 | 33.87 | 1.048 |
| typical | off | -10 | 45 | 21 | -735.00 | 0.030 | -735.00 | 736.13 | 33.87 | -1.047 |
| typical | off | +10 | 67.5 | 20 | 938.81 | 0.030 | 938.81 | -963.59 | 28.32 | 29.362 |
| typical | off | -10 | 67.5 | 20 | -938.81 | 0.030 | -938.81 | 963.57 | 28.33 | -29.360 |
| typical | off | +10 | 90 | 20 | 981.35 | 0.030 | 981.35 | -1027.76 | 25.51 | 53.216 |
| typical | off | -10 | 90 | 20 | -981.31 | 0.030 | -981.31 | 1027.71 | 25.51 | -53.212 |
| typical | off | +10 | 112.5 | 20 | 876.24 | 0.030 | 876.24 | -937.96 | 23.82 | 68.983 |
| typical | off | -10 | 112.5 | 20 | -876.19 | 0.030 | -876.19 | 937.89 | 23.83 | -68.979 |
| typical | off | +10 | 135 | 21 | 621.50 | 0.030 | 621.50 | -690.23 | 22.92 | 74.270 |
| typical | off | -10 | 135 | 20 | -637.51 | 0.030 | -637.51 | 705.81 | 22.21 | -74.265 |
| typical | off | +10 | 157.5 | 21 | 293.76 | 0.030 | 293.76 | -360.60 | 20.07 | 68.272 |
| typical | off | -10 | 157.5 | 20 | -301.33 | 0.030 | -301.33 | 367.56 | 19.50 | -68.267 |
