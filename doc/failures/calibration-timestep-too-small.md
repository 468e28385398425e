# Calibration runs that stop during the power-up ramp or a strobe

## What was seen

In `signoff run signoff/micpreamp.toml`, 6 of the 20 calibration runs stopped with "timestep too
small" at a time step of 6.25e-19 s. Four stopped while avdd passed 0.6 to 0.7 V (30 to 35 us),
and two stopped 1 ns after a clock edge of a bit phase (399.5 us and 466.5 us), when strobe rises
and the comparator decides. The failing set moves with every change of the circuit, the corner or
the mismatch seed, while the runs that finish agree within 0.25 dB.

## Cause

At 0.6 to 0.7 V of avdd, the dvdd detector of the shifters releases its force signal, and the nine
up-shifter latches, the comparator's StrongARM and its SR latch all resolve within a few
nanoseconds. After a strobe, the comparator and the down-shifter switch while the logic bridge
drives the next edge. The cause inside ngspice is not found yet.

## Attempts

| Attempt | Result |
|---|---|
| 1 nF of supply decoupling at the bench | the first failing run passed; others failed at the same place |
| 0.2 us maximum step | one run passed, another then failed at 30.5 us |
| reltol 1e-4 for the calibration deck | the power-up passed; a slow_cold run then failed at a strobe |
| SR latch cleared during autozero, 2 to 3 fF wire loads on the latch nodes | 4 of the 5 earlier failures passed; 6 new ones appeared |
| 10 ns delay in the logic input bridge, 5 ns edges at its outputs | one run passed, another then failed at 30.3 us |
| dvdd ramped together with avdd, outside the required power-up order | the slow_cold run passed the ramp, which points at the nodes of the dvdd domain that float while dvdd is absent |
| pull-downs on the dvdd-domain nodes of the shifters while dvdd is absent (not kept) | one of two failing runs passed; the other still stopped at 35.2 us, and passed when only the saved vectors changed |

The last result shows that the failures depend on the exact sequence of time points, so a change
anywhere in the netlist moves them. They were not mended in the circuit, and the pull-downs were
not kept.

The rows gain_calibrated and gain_calibrated_mismatch stay in `signoff/pending` until every run
finishes.

## At the range crossings

The calibration run at the crossing ss_cold_high_avdd (ss, avdd 3.6 V, dvdd 1.08 V, 0 C, res and
cap wcs) stopped in the same way at 31.3 us, while avdd passed about 0.77 V, with "Timestep too
small; time = 3.13018e-05, timestep = 6.25e-19: cause unrecorded" (`signoff sim
signoff/crossings/micpreamp.toml calibration --corner ss_cold_high_avdd --at cpar=1.0 --at sound=0
--samples 0`). It was run once and not mended. The four other crossings finished their calibration.
