# Input capacitance above 0.35 pF on the drawn core

## What is seen

With the follower XMsf and the dummy XMsfd at 2000/0.75 um in 100 fingers, the drawn and
extracted core gave a Cp,in of 0.3615 pF at typical, 0.3649 pF at slow_cold and 0.3584 pF at
fast_hot (`signoff run signoff/fe_core.toml`, row input_capacitance), against the budget of
0.35 pF in the architecture's "Budgets". The row includes the 0.1 pF pad of the bench sensor.

## Where the capacitance sits

The table splits the core's 261.4 fF at typical by element. Each element on mm was given a
0 V source of its own in a copy of the follower bench, and its share is the imaginary part of
that source's current over v(mm) at 1 kHz, divided by 2 pi f. The shares add up to the probe
reading to the last digit. The extracted column uses the merged netlist of `make merged`, which
reads 0.3614 pF against 0.3615 pF for Magic's full netlist. The schematic column uses
circuit/fe_core.spice, where the kit's models run with pre_layout=1 and carry the gate fringe
that extraction would otherwise add. sub follows mm at 0.9984, guard at 0.9944 and the
pseudo-resistor's middle node prm at 0.40.

| Element on mm | Schematic (fF) | Extracted (fF) |
|---|---|---|
| XMsf gate-drain overlap, drain on vss | 339.2 | 104.7 |
| XMsf intrinsic gate-drain | -3.0 | -2.6 |
| XMsf gate-source and gate-bulk, 3.09 and 2.47 pF, bootstrapped to 0.16 % | 5.2 | 3.9 |
| Wire to vss: follower gate to drain strips in the two halves | | 55.1 |
| Wire to vss: gate straps of the followers to the substrate | | 2.3 |
| Wire to vss: track, drops and the injector's Metal5 bottom plate | | 10.3 |
| Injector capacitor XCinj, far plate parked on inj_lo | 76.1 | 76.1 |
| Wire to inj_bot | | 0.9 |
| Pseudo-resistor XMpra and its wire to prm | 3.0 | 6.6 |
| Preset switch XMpsm | 0.2 | 0.2 |
| Wire to vb_in | | 1.6 |
| Wire to sub (245 fF) and guard (31 fF), bootstrapped | | 0.6 |
| Other wires | | 1.8 |
| Core | 420.7 | 261.4 |
| Cp,in with the 0.1 pF pad | 520.7 | 361.4 |

The three XMsf lines are read from the operating point (cgdol, cgd, cgs, cgb and cgsol), times
one less the ratio of the far terminal to mm. Magic writes the merged device with source and
drain exchanged, and the model reports its values with the drain on vss either way. The lines
add up to the measured share of 341.4 fF on the schematic and 106.0 fF extracted. The split of
the wire to vss comes from Magic's extraction of one follower half on its own (27.5 fF gate to
drain and 1.2 fF gate to substrate in each half).

The gate-drain charge of the follower, 160 fF of overlap and strip fringe, is the one large
part that scales with a design choice. The injector capacitor is fixed by the calibration and
the pad by the sensor. Everything that is bootstrapped adds up to less than 5 fF, so a sub
shield under the mm wiring could save at most the 10 fF of the track and drops.

## The probe reading

The follower bench reads Cp,in from the current of the probe source between the sensor and mm.
A node balance over the sensor gives the same figure once it uses the voltage that is actually
across C_M (261.494 fF for both at typical). The balance that takes V_M as the voltage across
C_M reads 265.25 fF, because the C_M current flows through the 100 pF reservoir at bp and moves
bp by 0.27 % of V_M. The probe reading is therefore kept as it is.

## Attempts

Every attempt was run in full on the drawn core with `make layout`, `signoff run
signoff/fe_core.toml`, `make merged` and then `signoff sim signoff/micpreamp.toml BENCH
--corner C` for noise at fast_hot, boost and path at typical.

| Attempt | Cp,in typical, slow_cold, fast_hot (pF) | follower_gain (worst) | dummy_kick (%) | snr fast_hot (dBA) | boost typical (dB) |
|---|---|---|---|---|---|
| Before, 2000/0.75 um in 100 fingers | 0.3615, 0.3649, 0.3584 | 0.99834 | -0.068 to -0.042 | 60.43 | 11.88 |
| Both followers 1600/0.75 um in 80 fingers | 0.3284, 0.3326, 0.3245 | 0.99833 | -0.068 to -0.042 | 60.40 | 12.04 |

The narrower pair removes 33 fF at typical, of which 21 fF is the device's overlap and 12 fF its
wire to vss, and the core reads 228.4 fF. The follower's noise share at fast_hot rose from
5.92 to 5.98 uV and the PGA's fell from 3.18 to 3.10 uV, because the front end's gain rose to
0.742. The path reads 111.15 mVp at typical. The snr row gives 61.14 dBA at typical and 61.40 dBA
at slow_cold. One calibration at typical (`make sim`) found code 20 with a gain error of
-0.10 dB and 165.25 uA.

The dummy follower was narrowed with the active one, so the two stay matched in the
common-centroid row.

## State

The row is met at every corner with 17 fF to spare, and DRC and LVS are clean. The planted
layout fault of signoff/fe_core.toml carried the old follower sizes in its context, so it was
redrawn for 1600/0.75 um in 80 fingers.
