# Calibration run time

## What was seen

The calibration bench with an analog 1 MHz clock (5 ns edges through 100 Ohm into the logic
bridge) took 81 s of CPU for the first 300 us, and a whole run would have exceeded 9 minutes
against a budget of 3.

## Cause

Every clock edge forces ngspice to shorten its time step, and the clock kept running through the
1.5 ms tone after the logic had gated it.

## Fix

The clock reaches only the logic, so it is generated on the digital side by a d_osc with 5 ns
edges. The first 300 us then took 10.7 s, and a whole calibration run at typical takes about 110 s.
Every signal that the logic sends to the analog blocks still goes through a kit logic buffer on
dvdd and the level shifters.
