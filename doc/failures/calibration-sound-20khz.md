# Calibration with a loud 20 kHz tone

## What was seen

A 10 Pa tone at 20 kHz during the search moves the trim by up to 2.3 dB ("Design review", case
T2). On the Verilog-A model at typical with today's logic, 36 start phases in both polarities give
-1.32 to +2.29 dB, and the 1 kHz tone gives -0.27 to +0.18 dB. The gain error of a 20 kHz run is
taken from the code found, through the model's PGA gain at 1 kHz against the silent run (code 20,
-0.049 dB), because the 20 kHz output sits on an offset of up to 1 V after the last autozero.

## Model against transistors

The model's comparator used to follow its input for as long as strobe was high, so it decided at
the end of the strobe, 5 us after autozero opens, where the StrongARM latch decides at the rising
edge, 3 us after. The first runs below therefore cut the model's strobe to 150 ns in the deck.
The model now samples its input at the rising edge of strobe (see the model's description), and
the figures under "Attempts" come from that model with the follower of 1600/0.75 um. At phase 0
it agrees with the transistors:

| Run | Follower | Sound (Pa) | Code | Gain error on the 20 kHz tone (dB) |
|---|---|---|---|---|
| Transistors, typical | 2000/0.75 um | +10 | 20 | -0.272 |
| Transistors, typical | 2000/0.75 um | -10 | 26 | -1.529 |
| Model, strobe cut to 150 ns | 2000/0.75 um | +10 | 20 | -0.284 |
| Model, strobe cut to 150 ns | 2000/0.75 um | -10 | 26 | -1.538 |
| Model deciding at the end of the strobe | 2000/0.75 um | -10 | 27 | -1.733 |
| Transistors, typical | 1600/0.75 um | +10 | 20 | -0.074 |
| Transistors, typical | 1600/0.75 um | -10 | 26 | -1.310 |
| Model sampling at the rising edge | 1600/0.75 um | +10 | 20 | -0.079 |
| Model sampling at the rising edge | 1600/0.75 um | -10 | 26 | -1.321 |

The transistor runs were made with `signoff sim signoff/micpreamp.toml calibration --corner
typical --samples 0 --at cpar=1.0 --at sound=10 --at ftone=20k` and the same at sound=-10.

The change to the model's comparator broke the threshold run of the logic testbench at once
(`signoff sim signoff/micpreamp.toml logic --corner typical` printed no flip of cmp). That run held
strobe high through a slow ramp and relied on the decision tracking its input. It now strobes every
40 ns through the ramp, and the step of each trial is read at the rising edge of strobe, where the
comparator samples it. The testbench then gave 0 failures with a threshold of 1.0081 V.

## Margins of each bit

With the silent search at typical and the follower of 2000/0.75 um (threshold at about code
19.35, step of 98.7 mV of V_M, tone swing of 37.5 mV in the window), each code is 2.64 mV of
margin. The trials and the error that one
wrong decision leaves are:

| Trial code | Margin (mV) | Margin over swing | Phases wrong, one trial | Error if wrong (dB) |
|---|---|---|---|---|
| 16 | 8.8 | 0.24 | 42 % | +0.9 |
| 24 | 12.3 | 0.33 | 39 % | -1.2 |
| 20 | 1.7 | 0.05 | 49 % | -0.3 |
| 18 | 3.6 | 0.10 | 47 % | +0.4 |
| 19 | 0.9 | 0.02 | 49 % | +0.2 |

The two upper bits carry the large errors. A majority of N trials at evenly spread phases is right
at every phase only when the margin exceeds sin(90/N degrees) of the swing, so N must be 7 or more
for codes 16 and 24. The lower three bits cannot be decided within the time, and a wrong upper
decision near the threshold still leaves up to about 3 codes.

## Attempts

Each attempt is a variant of mic_cal written and built by `scripts/sound_sweep.py`, run on the
model fitted at typical. The phases run from 0 to 175 degrees in steps of 5, each in both
polarities, so 72 runs a frequency. The gain error of a run is taken from the code found. `make
sound-sweep` runs this set:

```
signoff sim signoff/micpreamp.toml model --corner typical
python3 scripts/sound_sweep.py --card build/signoff/micpreamp.sim.model/spec/model/typical/micpreamp_fitted.model \
    --out build/sound_sweep --variant today --variant vote3 --variant vote9 --variant average4 \
    --phases 36 --freq 20000 --freq 19000 --freq 21000
```

| Variant | Search (cycles) | 20 kHz (dB) | 19 kHz (dB) | 21 kHz (dB) | Runs outside 0.5 dB at 19, 20, 21 kHz | 1 kHz on the tone (dB) |
|---|---|---|---|---|---|---|
| today | 160 | -1.32 to +2.29 | -1.32 to +2.29 | -1.51 to +2.00 | 37, 39, 42 of 72 | -0.27 to +0.18 |
| vote3, majority of 3 trials of 32 cycles a bit | 480 | -1.70 to +1.44 | -0.92 to +1.17 | -1.51 to +1.17 | 39, 38, 61 of 72 | -0.27 to +0.18 |
| vote9, majority of 9 trials of 11 cycles a bit | 495 | -0.49 to +0.18 | -0.49 to +0.42 | -1.12 to +1.17 | 0, 0, 8 of 72 | -0.27 to +0.18 |
| average4, mean of 4 searches of 16-cycle trials | 320 | -0.27 to +0.91 | -0.92 to +0.91 | -0.49 to +1.44 | 44, 20, 28 of 72 | -0.27 to -0.05 |

The 1 kHz column comes from 8 phases in both polarities (`--phases 8 --freq 1000`). The same
attempts on the earlier model with the strobe cut and the follower of 2000/0.75 um gave today
-1.54 to +2.07 dB at 20 kHz, vote3 -1.13 to +1.22 dB, vote9 -0.71 to +0.45 dB and average4 -0.27
to +0.96 dB.

## Result

No attempt meets 0.5 dB over every phase and frequency tried, so the logic is unchanged. vote9
comes nearest, but only because its 99 us of trials a bit span two periods of 20 kHz and near two
of 19 kHz. It misses at 21 kHz, and its search is 335 cycles longer than today's. The integration
limit of about 0.5 Pa at 20 kHz at power-up stays.

## Row on the model

The row sound_20khz runs in CI on the model fitted at typical (bench tone_20khz of the front end's configuration, `scripts/loud_powerup.py sound`). It calibrates the model with today's logic against a 10 Pa, 20 kHz tone at 0, 30, 60, 90, 120 and 150 degrees in both polarities, and judges the gain error from the code found, as above. `signoff sim signoff/micpreamp.toml tone_20khz --corner typical --samples 0` gave -1.32 to +2.29 dB (silent code 20), the same range as the 72 phases of today's logic, in 43 s. The row holds the three attempts above as out of reach and stays open.

