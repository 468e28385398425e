# PGA: input-referred noise six times the budget

## What was seen

The OTA should add about 0.8 uVrms A-weighted at its input. With the first-cut sizes, the .noise run at code 16 with noiseless source resistors gave 4.86 uVrms A-weighted (typical), 4.51 uVrms (slow_cold) and 5.45 uVrms (fast_hot), referred to the differential input (noise.sp from noise_tmpl.sp and aweight.py in the pga run folder). The density was 77 nV/rtHz at 1 kHz and 29 nV/rtHz at 10 kHz at typical.

## Cause

The per-device summary at typical (noisec.sp from noisec_tmpl.sp) shows that the NMOS folding sinks dominate, and almost all of their share is flicker noise. Each fixed sink (8 units, 4 um long) gives 52 uV at the output over 20 Hz to 20 kHz, each controlled sink (3 units) 33 uV, each input device 32 uV (25 uV of it flicker) and each top source 18 uV, against a total of 101 uV. The hv NMOS has a flicker corner near 66 kHz at this size, so the 4 um sinks are far too small in area, and their gm at gm/ID 8 is 0.6 of the input pair's.

## Fix

The sinks were degenerated and the current was moved into the input pair:

- Each sink has 16.7 kOhm of rppd under its source (0.38 V at 23 uA), and the devices are 8 um long. Every NMOS diode that sets a sink or cascode gate sits on a matching 192 kOhm, so the gate voltages track the drop.
- The common-mode units share the degeneration node, so their noise is divided by the same factor.
- The tail went from 32 uA to 40 uA and the top sources from 6 uA to 3 uA each.
- The input pair became 1200 um by 1 um. A sweep of width and length at 40 uA (noise.sp from noise_tmpl.sp in the pga2 run folder) showed that longer devices lose more to their gate load on the virtual ground than they gain in flicker noise.

The same measurement now gives 2.02 uVrms (typical), 1.87 uVrms (slow_cold) and 2.31 uVrms (fast_hot). The sinks and their resistors add less than 0.35 uV each. See pga-noise-input-pair-floor.md for the part that remains.
