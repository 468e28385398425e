# Calibration runs that stop during the power-up ramp or at a logic edge

## What was seen

In `signoff run signoff/micpreamp.toml`, 6 of the 20 calibration runs stopped with "timestep too
small" at a time step of 6.25e-19 s. Four stopped while avdd passed 0.6 to 0.7 V (30 to 35 us),
and two stopped 1 ns after a clock edge of a bit phase (399.5 us and 466.5 us), when strobe rises
and the comparator decides. The failing set moves with every change of the circuit, the corner or
the mismatch seed, while the runs that finish agree within 0.25 dB.

With `set ngdebug` in the control block, ngspice reports "non-convergence, node avdd is nan" on
every retry. The solution that ngspice accepted last holds no NaN. avdd is only the first node in
the netlist's order, because one linear solve spreads a NaN from any device to the whole
solution, so ngdebug cannot name the device. Once a failed attempt has left NaN in the solution,
every smaller step starts from it and fails too, so the step falls to 1e-18 s.

## Cause

### Power-up

The dvdd detector of the shifters was undefined below the threshold of the hv devices. Its
pull-down (gate on dvdd, 0 V) leaked more than its long pull-up, so det sat near 0.37 avdd and
absent near 0.1 V while avdd ramped from 0 to 0.75 V at slow_cold. No up-shifter latch and not the
comparator's SR latch was forced. Their latch nodes were set only by the ratio of junction
capacitances, and they all regenerated together when avdd reached the device thresholds near
30 to 35 us. The powerup bench shows it with the first cut's shifters and comparator:

| Figure (fraction of avdd, from 0.2 V of avdd until dvdd arrives) | slow_cold | typical | fast_hot |
|---|---|---|---|
| absent_ratio_min | 0.12 | 0.00 | 0.00 |
| latch_margin (forced state of the up-shifter latches) | -0.27 | -0.36 | -0.69 |
| sr_latch_min (cleared state of the SR latch) | 0.02 | 0.02 | 0.03 |

The detector also released the forces (0.49 to 0.67 V of dvdd) before the up-shifters could
follow their inputs (0.54 to 0.74 V), so the code 4 shifter regenerated unforced during the dvdd
ramp as well.

### Logic edges

Every stop after reset came at the instant at which a logic output changes, which is 1 ns after
the clock edge because the logic's outputs leave the co-simulation bridge 1 ns late. In the run
at typical, cpar 0.7, 1 us maximum step, the last accepted point is that instant (399.501 us),
and the bridge output, the kit buffer, the strobe up-shifter and the comparator have not moved.
The attempt that fails is therefore the first step across the logic edge, in which the kit
buffer, the up-shifter latch and its output all switch within one step. A reduced deck with the
shifters, the comparator, the ladder and the bias and the logic in the loop (the strobe bench,
with a stand-in for the PGA output) stopped at no edge in 48 runs. The edge stops need the whole
front end, so the overshoot that ngspice cannot recover from was not traced to one device.

## Fix

The shifters are forced by construction from 0 V of avdd on:

- The detector keeps its long pull-up and weak pull-down, and each of its nodes has a start-up
  capacitor of 37 fF (5 by 5 um of cap_cmim) to the rail of its safe state: det and absent to
  avdd, present to vss. absent then follows avdd from 0 V on.
- The pull-down on dvdd is 0.45/3 um, so absent is released at 0.85 to 0.91 V of dvdd, after the
  up-shifters follow their inputs (0.63 to 0.79 V) and below the lowest dvdd of 1.08 V.
- The up-shifter is split into a forced-high and a forced-low cell. Each has one force device and
  13 fF (3 by 3 um) from each latch node to the rail of its forced level, so the latch starts in
  its forced state. The forced-high outputs (preset_h, az_h) have 37 fF to avdd against their
  wire load.
- The comparator's SR latch has 13 fF from q to vss and from qb to avdd, so it is cleared before
  az_h rises.

The powerup bench with these changes:

| Figure | slow_cold | typical | fast_hot |
|---|---|---|---|
| absent_ratio_min | 0.78 | 0.76 | 0.77 |
| latch_margin | 0.60 | 0.57 | 0.53 |
| sr_latch_min | 0.62 | 0.60 | 0.58 |
| release_dvdd (V) | 0.914 | 0.888 | 0.845 |
| follow_dvdd (V) | 0.787 | 0.717 | 0.633 |

RESULTS

## Counted runs

A counted run is `ngspice -b` on a copy of the run.sp that `signoff sim` writes for the bench,
with its transient line replaced by `tran 0.5u TSTOP 0 MAXSTEP` and the blocks read from the
circuit under test. A run that ngspice ends with "Timestep too small" counts as a stop. No run
printed "Transient op started".

COUNTS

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
ATTEMPTS
