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
30 to 35 us. The powerup bench shows it with the first cut's shifters and comparator (run by hand with ngspice on the deck that `signoff sim` writes, with the first-cut cells):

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
The attempt that fails is therefore a step across the logic edge. The first cut's kit buffer,
up-shifter latch and output inverter switch within about 0.5 ns, so one step of a few tenths of a
nanosecond can hold the whole edge of a switch gate in the front end. A reduced deck with the
shifters, the comparator, the ladder and the bias and the logic in the loop (the strobe bench,
with a stand-in for the PGA output) stopped at no edge in 48 runs. The edge stops appeared only
with the PGA and the follower block in the deck, and the device whose overshoot ngspice cannot
recover from was not named.

## Fix

The shifters are forced by construction from 0 V of avdd on:

- The detector keeps its long pull-up and weak pull-down, and each of its nodes has a start-up
  capacitor of 37 fF (5 by 5 um of cap_cmim) to the rail of its safe state: det and absent to
  avdd, present to vss. absent then follows avdd from 0 V on.
- The pull-down on dvdd is 0.45/3 um, so absent is released at 0.85 to 0.91 V of dvdd, after the
  up-shifters follow their inputs (0.63 to 0.79 V) and below the lowest dvdd of 1.08 V.
- The up-shifter is split into a forced-high and a forced-low cell. Each has one force device and
  13 fF (3 by 3 um) from each latch node to the rail of its forced level, so the latch starts in
  its forced state. The outputs carry no start-up capacitor, because one of 37 fF on the
  forced-high outputs (preset_h, az_h) stopped the fixed-code benches (see the autozero release
  below).
- The comparator's SR latch has 13 fF from q to vss and from qb to avdd, so it is cleared before
  az_h rises.
- The up-shifter's output inverter is 0.4/2 um and 0.8/2 um. Into 50 fF its edges take 4 to 10 ns
  (0.2 to 1.7 ns before), so a logic edge reaches the switch gates of the front end over several
  time steps instead of within the first one.

The powerup bench with these changes, in `signoff run signoff/micpreamp.toml --only spec` on
commit 89c37b2:

| Figure | slow_cold | typical | fast_hot |
|---|---|---|---|
| absent_ratio_min | 0.78 | 0.76 | 0.77 |
| latch_margin | 0.63 | 0.60 | 0.57 |
| sr_latch_min | 0.62 | 0.60 | 0.58 |
| release_dvdd (V) | 0.914 | 0.888 | 0.845 |
| follow_dvdd (V) | 0.787 | 0.718 | 0.635 |

With avdd ramped over 1 ms in place of 100 us, the same bench run by hand gives absent_ratio_min
of 0.77 and latch_margin of 0.63 at slow_cold, and 0.96 and 0.62 at fast_hot, so the start-up
capacitors hold the forced states for a ten times slower ramp as well.

Every calibration run then finished. The runs below are from
`signoff sim signoff/micpreamp.toml calibration --corner C --samples 0 --at cpar=0.7,1.0,1.3 --at sound=0 -j 1`
for each corner and
`signoff sim signoff/micpreamp.toml calibration --corner typical --samples 10 --at cpar=1.0 --at sound=0 -j 1`.
The deck's own default is sound=0, and `--at sound=0` only keeps the row with sound present from
adding a 10 Pa run to each command, so the sound row was not run here.

| Corner | cpar | Code | Gain error (dB) |
|---|---|---|---|
| typical | 0.7 | 20 | -0.140 |
| typical | 1.0 | 20 | -0.164 |
| typical | 1.3 | 20 | -0.171 |
| slow_cold | 0.7 | 24 | -0.146 |
| slow_cold | 1.0 | 24 | -0.169 |
| slow_cold | 1.3 | 24 | -0.176 |
| fast_hot | 0.7 | 16 | -0.126 |
| fast_hot | 1.0 | 16 | -0.161 |
| fast_hot | 1.3 | 16 | -0.131 |

The ten mismatch samples at typical, cpar 1.0, gave code 20 (samples 1, 2, 3, 5, 8, 9, from
-0.172 to -0.151 dB) or code 21 (samples 4, 6, 7, 10, from -0.392 to -0.382 dB). The supply
current after calibration is 136.4 uA at typical. `signoff sim signoff/micpreamp.toml path --corner typical`
still gives 110.19 mVp at code 16.

## Counted runs

A counted run is `ngspice -b` on a copy of the run.sp that `signoff sim` writes for the bench,
with its transient line replaced by `tran 0.5u TSTOP 0 MAXSTEP`, a few more saved vectors and the blocks read from the
circuit under test. A run that ngspice ends with "Timestep too small" counts as a stop. No run
printed "Transient op started".

The power-up sweep runs the calibration deck to 40, 50, 60, 70, 80 and 100 us with a maximum
step of 0.4, 0.5, 1 and 2 us, at each corner with cpar 1.0 (72 runs). The edge sweep runs it to
530 and 545 us, through all five bits, with 0.5 and 1 us, at each corner with cpar 0.7 and 1.3
(24 runs). The step sweep runs it to 560 us at typical, with cpar 0.7, 1.0 and 1.3 and a maximum
step of 0.45 to 1.15 us in steps of 0.1 us (24 runs). The strobe bench sweep runs the strobe
bench to 540, 550, 560, 580, 600 and 620 us with 0.3, 0.5, 1 and 2 us at slow_cold and typical
(48 runs).

In the table, "latch capacitors" is the final circuit with the first cut's fast output inverter.

| Sweep | Circuit | Stops |
|---|---|---|
| power-up, slow_cold only, 40 to 80 us, 0.05 to 0.5 us | first cut | 5 of 24, all with 0.5 us |
| power-up | first cut | 21 of 72 (slow_cold 16, typical 5, fast_hot 0), at 30.5 to 35.3 us |
| power-up | detector capacitors only | 0 of 72 |
| power-up | detector and up-shifter latch capacitors only | 0 of 72 |
| power-up | final | 0 of 72 |
| strobe bench | first cut | 6 of 48, all at 30.16 us at typical with 1 us, none at a logic edge |
| strobe bench | latch capacitors | 0 of 48 |
| edge sweep | detector capacitors only | 4 of 24, all at typical with 1 us, at 399.501 us (strobe rising) |
| edge sweep | latch capacitors | 0 of the 16 runs at slow_cold and typical (fast_hot not run) |
| edge sweep | final | 0 of 24 |
| step sweep | latch capacitors | 0 of the 11 runs that were made |
| step sweep | final | 0 of 24 |
| `signoff sim` calibration at typical, cpar 0.7, 1.0 and 1.3 | latch capacitors | 1 of 3, cpar 1.3 at 515.501 us (inj rising) |
| `signoff sim` calibration, every corner and cpar and ten samples | final | 0 of 20 |

The first two rows of the edge and step sweeps share their conditions, so they compare the two
circuits directly. The one `signoff sim` stop with the latch capacitors is the reason for the
slower output inverter. Because a single run says little, the stop counts, not single runs, are
the evidence that the stops at logic edges are gone.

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
| start-up capacitors at the detector (det and absent to avdd, present to vss) | power-up stops 0 of 72, against 21 of 72 |
| start-up capacitors on each up-shifter latch node and on the SR latch | edge sweep 0 of 16, against 4 of the same 16; one of three `signoff sim` runs at typical still stopped at an inj edge |
| capacitors on a and b of the strobe up-shifter alone, on a alone, on b alone, each in the failing edge-sweep run | each run finished, which says little because any change moves the stops |
| detector pull-down from 2/0.45 um to 0.45/3 um | shifters released at 0.85 to 0.91 V of dvdd, after they follow their inputs |
| up-shifter output inverter from 2/0.45 and 4/0.45 um to 0.4/2 and 0.8/2 um (kept) | 20 of 20 `signoff sim` runs finished |

## At the range crossings

The calibration run at the crossing ss_cold_high_avdd (ss, avdd 3.6 V, dvdd 1.08 V, 0 C, res and
cap wcs) stopped in the same way at 31.3 us, while avdd passed about 0.77 V, with "Timestep too
small; time = 3.13018e-05, timestep = 6.25e-19: cause unrecorded" (`signoff sim
signoff/crossings/micpreamp.toml calibration --corner ss_cold_high_avdd --at cpar=1.0 --at sound=0
--samples 0`). It was run once, on the circuits before the start-up capacitors, and not mended there. The four other crossings finished their calibration. In the rerun on the circuits of commit 89c37b2 (`make -j3 crossings`, one run each), the calibration finished at all five crossings.

## On the drawn core with the 2 us strobe

With the resized core drawn and extracted, the strobe 2 us after a doubled step, and the
threshold at 76 units, one of nine corner runs stopped at 388.5 us, the edge that raises inj in
the first bit (`signoff sim signoff/micpreamp.toml calibration --corner typical,slow_cold,fast_hot
-j 7`, typical cpar 0.7). The inverter that drives the injector's low switch sits inside fe_core
and had kept its first-cut size, so inj_n switched in a fraction of a nanosecond although inj_h
now arrives in 4 to 10 ns. It was slowed like the up-shifters' outputs (0.4/2 and 0.8/2 um).

In the clean-clone run of `.ci/run` that followed, the nine corner runs finished, and 2 of the 10
mismatch samples at typical (3 and 4) stopped at 388.501 us, the same edge that raises inj in the
first bit. Before the inverter was slowed, four of about twenty runs of the same set had stopped at
an inj edge (388.5, 420.5, 484.5 and 516.5 us, one in each of four bits). The slower inverter
therefore moved the stops without removing them. The device was named later, in the last part of this note.

## At the autozero release of the fixed-code benches

The same clean-clone run stopped the path and thd benches at fast_hot at 30.03 us, where the
fixed-code benches release autozero, with "trouble with node avdd". The stop stayed at the same
time when the stop time of the transient changed. On copies of the generated path deck, each of
three changes to the forced-high up-shifter alone let the run finish: no 37 fF start-up capacitor
on its output, its first-cut fast output inverter, or no start-up capacitors on its latch nodes.
Without the output capacitor, `signoff sim signoff/micpreamp.toml path --corner fast_hot` (four
runs) and `thd --corner fast_hot` (two runs) finished and the five power-up rows stayed met at the
three corners. The capacitor was therefore removed. In `signoff run signoff/micpreamp.toml --only
spec` on commit 89c37b2, the path rows give 107.9 to 108.2 mVp and thd_10pa -68.9 to -69.1 dB at
the three corners, the five power-up rows are met, and the nine corner runs of the calibration
finish. The removal does not touch the stops at the search's edges, which the next part
describes.

## The stops at the search's edges

In `signoff run signoff/micpreamp.toml --only spec` on commit 89c37b2, 3 of the 24 calibration
runs stopped, all at typical: mismatch sample 4 at 409.501 us, sample 9 at 388.501 us, and the
run with +10 Pa of sound at 388.501 us. Each stop is 1 ns after a clock edge, at the instant the
logic's output leaves the bridge. In all three, the co-simulation bridge printed "XSPICE time is
behind vtime" at that clock edge. The message means that ngspice rejected the time step that
reached the edge after the logic had already been advanced across it, because the logic cannot be
stepped back. The next accepted step then ran from about 0.1 us before the edge straight to the
output instant, and the edge began from that long step. The same message appears 0 to 6 times in
runs that finish, so it does not stop a run on its own.

To name the device, the kit's PSP model was compiled from the PDK's Verilog-A source with
OpenVAF, with one added line that prints the instance and its terminal voltages when a current or
charge is not finite. The decks of samples 9 and 4 (each the run.sp that `signoff sim` writes,
started with `ngspice -b` and the same start-up file, its PSP library replaced by the debug build)
give:

| Run | First non-finite evaluation | Terminal voltages of that iterate |
|---|---|---|
| sample 9, 388.501 us | xdut.xcore.xcmp.xq4, PMOS of the comparator's decision latch | vds 152 kV, vgs -313 kV, vbs -101 kV |
| sample 4, 409.501 us | xdut.xcore.xshift.xua.xp1, latch PMOS of the az up-shifter | vds 1.3e8 V, vgs -3.7e6 V |

The first Newton iterate of the step after the output instant put latch nodes at 1e5 to 1e8 V.
The junction currents of PSP overflow there and return NaN. The model has no limiting of its
terminal voltages, so nothing holds such an iterate back. ngspice's interface to compiled models
evaluates the next attempt at the node voltages of the failed one, so every smaller step starts
from the NaN and the step falls to 6.25e-19 s. A copy of the PSP library compiled from the same
source without the print stops the sample 9 deck at the same instant. With the print the numerics
move slightly (the +10 Pa run then finishes), so only the first print of a run that still stops
is taken as evidence.

The latches are ordinary and switch at every other edge of every run, so the circuit gives no
lever that removes the mechanism. Changes to the bench's logic drive only move the stops:

| Deck | Bridge edges 0.2 ns | Bridge edges 5 ns | Bridge delay 0.1 ns | Bridge delay 10 ns | Maximum step 0.4 us |
|---|---|---|---|---|---|
| sample 9 | finishes | finishes | finishes | stops at 484.51 us, with no rollback message | finishes |
| sample 4 | stops at 516.501 us | not run | finishes | not run | stops at 409.501 us |
| +10 Pa at typical | finishes | not run | finishes | not run | finishes |

A setting of the linear solver behaves the same way. The runs use Sparse 1.3, which keeps the
pivot order of an earlier factorisation, so a stale order could in principle give such an update.
A relative pivot threshold of 0.1 in place of 1e-3 (`pivrel=0.1` added to the options of the
sign-off configuration, on a copy) finished all three stopped decks. In `signoff run
signoff/micpreamp.toml --only spec` on that copy, mismatch sample 5 then stopped at 473.501 us, the
other nine samples and the eight corner runs that had ended finished, and the run was stopped by
hand before the sound runs. The option therefore moves the stops as well and was not kept.

The rows gain_calibrated_mismatch and gain_calibrated_sound therefore stay open with a reason that
starts with "tool:". The stand-in figures are the stopped runs rerun with a bridge delay of 0.1 ns,
which is the only drive change that finished both mismatch samples:

| Run | Code | Gain error (dB) | Output offset (mV) |
|---|---|---|---|
| sample 9 | 19 | -0.087 | -3.3 |
| sample 4 | 19 | -0.089 | -2.9 |
| +10 Pa at typical | 19 | -0.029 | +81.7 |

Each is the deck that `signoff sim` wrote for the stopped run, with `delay=0.1n` added to the
model line of the logic bridge, run with `ngspice -b`. They agree with the eight samples of the same
sign-off run that finished (code 19, -0.092 to -0.087 dB), so the stopped runs hide no fault of
the search. They are not a pass of the rows, and the bench keeps its
1 ns delay.

The same stop came once under a condition that the sign-off does not run. `signoff sim
signoff/micpreamp.toml calibration --corner typical --at sound=-10`, on commit d5712f4, draws the
mismatch samples with the -10 Pa tone, and sample 5 stopped at 388.501 us. The sweep was stopped by
hand before the other runs ended, so that run is the only result of it.

## Counted on the merged core

Once the front-end benches simulated fe_core with its parallel fingers merged (note on the run time
of the drawn follower core), each calibration run took about two minutes, so the stops could be
counted over many runs. A counted set is `make edge-stops` (`scripts/edge_stops.py`): the
calibration at typical, cpar 1.0, without sound, once without mismatch and for mismatch samples 1
to 30, then the four sound runs (typical and slow_cold, +10 and -10 Pa). Each set ran through
`signoff sim` on its own copy of the work tree, with four runs at a time. A rollback is one "XSPICE
time is behind vtime" message of the co-simulation bridge.

| Lever | Stops at a logic edge | Other stops | Rollbacks | Run time, nominal deck |
|---|---|---|---|---|
| none (d_osc clock on the digital side) | 4 of 35: samples 3, 24, 25 and 27, at 473.501, 409.501, 484.501 and 390.501 us | sample 1 at 75.760 us | 75, in 28 of the 35 runs | 147 s |
| breakpoints at both clock edges and 1 ns after each | 0 of 35 | sample 1 at 75.760 us | 0 | 211 s |
| analog clock, 5 ns edges through 100 Ohm and an adc_bridge into the logic, for the search only | 0 of 35 | sample 1 at 75.772 us | 0 | 227 s |
| breakpoints at each rising clock edge and 1, 2 and 3 ns after it | 0 of 35 | sample 1 at 75.760 us | 0 | 186 s |
| breakpoints at the search's output edges and 1, 2 and 3 ns after each (kept) | 0 of 35 | sample 1 at 75.758 us | 1, in the typical run with +10 Pa | 138 s |

The run times of the first four levers are of the nominal deck, the four started together on the
otherwise idle 8-core machine. `make sim`, with the fourth lever, took 169 s alone. The fifth set
ran on commit 848ef63 with seven runs at a time, and its nominal run took 138 s.

The breakpoints come from pulse sources on a node of their own in the calibration bench, whose
corners ngspice always lands on. The logic acts on rising edges alone and its outputs leave the
bridge 1 ns after the edge, so each edge gets corners at the edge and 1, 2 and 3 ns after it.
ngspice then never accepts a step across such an edge after the logic has seen it. The fourth lever
put them on all 300 rising edges from the release of reset on. Each group of four corners restarts
the step at 0.1 ns, and on the 128 edges of the preset and the 130 quiet edges of the search, where
no output of the logic changes, that cost about a quarter of the run time. The kept lever puts them
only on the edges where an output changes: cycles 0, 8, 9, 11, 13 and 30 of each 32-cycle bit, and
the edge that raises cal_done. It left no stop at an edge in its 35 runs and one rollback that did
not stop its run. The first four levers kept the code of each finished run and moved its gain by
at most 0.0003 dB (code 19 and -0.085 to -0.067 dB over the samples). The kept lever gave code 19
and -0.085 to -0.067 dB over the 29 samples that finished, and moved the nominal run's gain by
0.0004 dB. The four sound runs finished with every
lever, and also without one.

### The stop during the power-up ramp

Mismatch sample 1 stops at 75.76 us with every lever, while avdd passes 2.17 V. It is no logic
edge, because the logic is held in reset until 250 us. In a copy of the deck run with a 0.3 us
maximum step, which finishes, the n-side output of the PGA sits at 1.96 V there while the virtual
ground vgp is at 1.37 V. The autozero switch of that side, an NMOS with its gate on avdd, then
passes at most avdd less its threshold, so that loop is open until avdd has risen a little further,
and outn falls by 0.6 V within about 0.6 us as the loop closes.

The stop time does not move with the integration method (trapezoidal, 75.84 us), a pivot tolerance
of 1e-13 or a relative pivot threshold of 0.1, while the deck finishes with the KLU solver, a 0.3
us maximum step, reltol 1e-4, or the logic replaced by constant sources (which removes the clock's
event times from the step sequence). Debug builds of the kit's PSP and rppd models, compiled with
OpenVAF outside the project with prints for any non-finite current or charge and for a set of first
derivatives of the channel, gate, junction and resistor currents and of the charges, printed
nothing in the stopping run, so the NaN arises in ngspice's solution and not in a device
evaluation. The stop is listed as a tool limit of gain_calibrated_mismatch, whose ten samples
include sample 1.

A maximum step of 1 us in place of 0.5 us, tried in commit fb4daf9 to shorten the runs, gave a
second stop of the same kind. In the clean-clone run of that commit, the calibration at slow_cold,
cpar 1.0 stopped at 87.06 us, during the ramp. The bench went back to 0.5 us.

With the followers narrowed to 1600/0.75 um to meet the input capacitance budget, sample 1 finishes
(-0.098 dB with the earlier 1 mOhm sensor links, -0.074 dB with the 1 kOhm links of the fixture),
and the ten samples give -0.080 to -0.066 dB (`signoff sim signoff/micpreamp.toml calibration
--corner typical --samples 10 --at cpar=1.0 --at sound=0`). The cause of the stop was not found, so
the row gain_calibrated_mismatch is met on this circuit without a mended cause, and a later change
of the circuit or the step can bring the stop back.
