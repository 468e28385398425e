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

The figures below were first made on scratch copies of the configuration, and `make
model-records` on commit 4811df8 gave the same figures to the digits shown.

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
| typical | 19 | 19.9647 | 19.9653 | -0.0006 | 6.149 | 6.146 |
| slow_cold | 23 | 19.0653 | 19.0657 | -0.0004 | 5.939 | 5.942 |
| fast_hot | 15 | 20.9412 | 20.9421 | -0.0009 | 6.739 | 6.730 |

The noise is A-weighted from 20 Hz to 20 kHz and referred to V_M, from .noise with the clock
stopped in both cases. The fitted noise is referred to V_M at the calibrated code, so this column
checks the fit and the model's noise sources, not a prediction at another code.

## Response from 20 Hz to 20 kHz at the code extremes

| Corner | Code | Gain at 20 Hz (dB) | Gain at 1 kHz (dB) | Gain at 20 kHz (dB) | Ripple over the band (dB) |
|---|---|---|---|---|---|
| typical | 0 | 26.197 | 26.197 | 26.193 | 0.005 |
| typical | 31 | 17.531 | 17.531 | 17.531 | 0.001 |
| slow_cold | 0 | 26.170 | 26.170 | 26.164 | 0.005 |
| slow_cold | 31 | 17.523 | 17.523 | 17.523 | 0.001 |
| fast_hot | 0 | 26.165 | 26.181 | 26.176 | 0.013 |
| fast_hot | 31 | 17.515 | 17.517 | 17.517 | 0.002 |

The transistor response bench reads 17.53 dB at 1 kHz and code 31 at typical. The model's low
corner lies below the transistors' (0.021 against 0.124 Hz at typical) because the transistor
benches hold the sensing nodes at vb_in through 1 TOhm and the model does not.

## THD against level at code 16

| Level (Pa) | typical (dB) | slow_cold (dB) | fast_hot (dB) |
|---|---|---|---|
| 1 | -117.4 | -119.4 | -115.4 |
| 2 | -111.9 | -113.7 | -110.1 |
| 5 | -103.7 | -105.4 | -102.2 |
| 10 | -96.8 | -98.7 | -95.5 |
| 15 | -89.1 | -94.2 | -89.6 |
| 20 | -49.0 | -47.6 | -58.5 |

The model's distortion has two sources. The OTA's static compression is fitted from a DC sweep of
the OTA in resistive feedback, with a knee where the CMFB pairs saturate near 0.95 V a side. The
core capacitance on the sensing node falls by about 1 fF per volt above vb_in (an .ac of the core
100 mV either side of vb_in), which gives the second harmonic. At 20 Pa the model reads -49.0 dB at
typical and -47.6 dB at slow_cold, against -46.7 dB (third harmonic -48.0, fifth -52.6 dB) and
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
| 1 | 58.6 / 61.4 | 58.9 / 61.7 | 57.4 / 60.6 |
| 10 | 78.5 / 81.1 | 78.8 / 81.4 | 77.3 / 80.3 |

The transistors' SNR at 1 Pa from .noise is 61.2 dBA at typical and 60.45 dBA at fast_hot. At
10 Pa the model's SNDR is bound by its noise, and it would be lower on transistors, whose second
harmonic lies near -80 dB.

## Power-up calibration with a 10 Pa tone present

The tone is present from t = 0 in either polarity, with the supply and reset instants of the
transistor calibration bench, so the search and the last autozero meet the tone at the same phase.

| Corner | Sound | Code | Gain error (dB) | Output offset (mV) |
|---|---|---|---|---|
| typical | +10 | 18 | 0.202 | 86.8 |
| typical | -10 | 20 | -0.266 | -82.2 |
| slow_cold | +10 | 22 | 0.107 | 78.0 |
| slow_cold | -10 | 24 | -0.315 | -74.3 |
| fast_hot | +10 | 14 | 0.293 | 98.0 |
| fast_hot | -10 | 16 | -0.232 | -92.4 |

On transistors the offset is -84 and +82 mV at typical and -76 and +76 mV at slow_cold, and the gain
error lies between -0.30 and +0.13 dB. The model, like the transistors, misses the 50 mV limit of
the offset row, because the last autozero stores the tone's instantaneous value.
