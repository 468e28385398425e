# Operating point of the whole front end

## What was seen

The path bench failed its operating point at every corner once the comparator was added, and at
slow_cold even with the comparator fixed. Runs fell back to a transient operating point and then
stopped with "timestep too small".

## Cause

Four effects were found by removing blocks one at a time.

- The comparator's input and coupling caps had PLUS on the nodes that float after autozero, the
  same trap as on the sensing node.
- ngspice's reltol of 1e-4 makes Newton fail to converge on nodes whose only DC path is a TOhm
  pseudo-resistor, such as the midpoint of each pseudo-resistor pair.
- At slow_cold, and at some codes at typical, the pseudo-resistors exceed 1e15 Ohm, and the
  virtual grounds and the bias filter have no usable DC path left. Raising the Newton iteration
  limit to 5000 solved them, but every operating point then took minutes before gmin stepping
  took over, and the array bench needed 16 minutes a corner.

## Fix

- The comparator's caps were turned so that MINUS faces the floating nodes.
- The benches keep the default reltol of 1e-3, use itl1=1000 and itl4=100, and add
  rshunt=1e15. With the default limit of 100 iterations, 15 of the 32 array operating points at
  fast_hot fell back to a transient operating point and gave gains near -6 dB without any error,
  so the limit stays at 1000. rshunt puts 1 POhm from every node to ground, nearly three orders of magnitude
  above the pseudo-resistors where their value matters (1.7 TOhm at fast_hot). It caps what the
  pseudo_r bench can read at typical and slow_cold, far above the limit of 50 GOhm, and moved the
  array's gains by 0.002 dB.
- Every bench starts with preset and autozero asserted, as after a calibration, and releases
  them before the measurement. The .ac and .noise benches take the operating point with both
  asserted and then open them with alter, so the small-signal analysis starts from the held
  levels.

The path bench then ran at slow_cold (111.4 mVp at code 16, `signoff sim signoff/micpreamp.toml
path --corner slow_cold`).

## At the range crossings

At the crossing ss_hot_low_supply (ss, avdd 3.0 V, dvdd 1.08 V, 70 C, res and cap wcs), the
boost, array and response benches stop with "The operating point could not be simulated
successfully" (`make crossings`, each bench once). In each run the first operating point, with
preset and autozero asserted, converges. The operating point of the first .ac run, after both are
opened with alter, fails in gmin stepping and in source stepping. The stability bench, which keeps
preset asserted, and the path and pseudo_r benches finish at the same crossing, and the four other
crossings converge in every bench. The cause is not found and the benches are not changed.

In the rerun of the crossings on the circuits of commit 89c37b2 (`make -j3 crossings`, each bench
once), only the response bench still stops there, at both codes and in the same way. The boost
and array benches finish at that crossing, the array because it now holds preset.

## On the drawn core

With the resized follower core drawn and extracted, the operating point with preset and autozero
both open failed at typical in boost and noise, and at 5 of the 32 codes of the array bench at
fast_hot (`signoff sim signoff/micpreamp.toml array --corner fast_hot`). With `set ngdebug`,
ngspice reported NaN in the solution, the same overshoot of the PSP model as in the calibration
stops. The same decks converged on the schematic core, and the extracted deck converged when only
its coupling capacitors were removed, which changes nothing at DC but the order of pivots.

The cause is the pivot tolerance. The pseudo-resistors and rshunt give diagonal entries near
1e-15 S that are real conductances, and ngspice's default pivot tolerance of 1e-13 treats them as
zero. With pivtol=1e-20 the boost, noise, response, stability, pseudo_r and trial benches
converge at the three corners on the drawn core.

| Attempt | Result |
|---|---|
| pivtol=1e-20 (kept) | boost and noise converge at the three corners; the array at fast_hot still failed at codes 6, 9, 10, 11 and 29 |
| gminfactor=3 on top (not kept) | codes 6 to 11 converged, then the full sweep failed at codes 5 and 13, so it only moved the failures |
| rshunt without pivtol: 1e14, 1e15, 1e16, 1e17 | only 1e14 converged at typical; 1e16 converged for boost at typical and slow_cold but not at fast_hot |
| no rshunt, pivtol=1e-20 | boost fails at the three corners |
| array bench with preset held and autozero open (kept) | the rows are ratios of the PGA's gain between codes, which preset does not change; the stability bench already held preset |

The sensing node still takes its DC from rshunt in the small-signal benches: the noise bench
prints mm 474 mV below vb_in at typical and 674 mV at slow_cold. The follower keeps its headroom
there (source_vsd_v of 1.27 to 1.49 V against a saturation voltage near 0.17 V), and the item
stays open as bench_op_rshunt.

## Sensing nodes held by a bench resistor

With preset open, the pseudo-resistor pairs of mm and mm_d pass only femtoamps once their bias
leaves zero, so the rshunt conductances of the sign-off options set both nodes. On a copy of the
noise deck at typical on the merged core, the offset of mm from vb_in followed rshunt alone: -445
mV at 1e14, -238 mV at 1e15, -63 mV at 1e16 and -18 mV at 1e17. The small-signal benches now hold
both nodes at vb_in through a bench resistor with `noisy=0`, which .noise leaves out.

The resistor alone did not hold, because the operating point with preset and autozero both open
failed at slow_cold, in a deck that depended on the resistor's value:

| Attempt | Result |
|---|---|
| 1 TOhm from mm and mm_d to vb_in in the boost, noise, response and follower benches | mm within 8 mV of vb_in at typical; the noise bench's operating point failed at slow_cold |
| 10 TOhm | mm 14 to 62 mV below vb_in and the noise bench converged at the three corners, but the response bench failed at slow_cold, code 31 |
| 0.1 to 100 TOhm on the two failing decks, operating point only | the noise deck failed at 0.1, 1 and 3 TOhm, the response deck at 2, 5, 10 and 30 TOhm, and only 100 TOhm (mm about 320 mV low) converged in both |
| 1 TOhm and a nodeset on the floating nodes (kept) | every deck of the sweep and the failing fast_hot deck converged, and so did the boost, noise, response and follower benches at the three corners |

In each failing run, dynamic gmin stepping stalled near 2e-14 S, and true gmin stepping and source
stepping failed after it. The merged core without the resistor failed the same way once, in the
response bench at fast_hot, code 0, in a clean-clone run of commit e4f785a. Resistors of 1 TOhm
from the comparator's autozeroed nodes to vcm mended that deck but not the slow_cold ones. The
nodes that float with preset and autozero open are the sensing nodes, the PGA's virtual grounds and
the comparator's input and latch-gate nodes, and ngspice starts its Newton iteration far from the
levels they keep after autozero. `benches/sensing_dc.spice` gives each a nodeset at that level
(0.32 avdd for the sensing nodes, 0.5 avdd for the others). ngspice releases a nodeset before the
solution converges, so it chooses only the starting point. With it, mm sits 6 to 8 mV below vb_in
at the three corners.

The 1 TOhm resistor puts a pole near 0.12 Hz on the sensing node, which the response bench now
reads as the low corner at typical and slow_cold (0.12 Hz, where the PGA's own corner lies lower).
The noise share of the sensing and guard pseudo-resistors, printed as noise_pseudo_r_uv, is 0.99 uV
at fast_hot with the resistor against 1.08 uV on rshunt's DC, and snr is 60.45 dBA against 60.43
dBA, so the estimate of about 1 uV and 0.1 dB made for the open item was of the right size and its
sign was the other way.

## Gmin stepping first

In every operating point of the array, stability, noise, response and boost benches, ngspice's
direct Newton iteration ran through all 1000 iterations that the options allow, and dynamic gmin
stepping then found the solution. On copies of the typical decks, starting each operating point
with gmin stepping (`optran 0 1 1 0 0 0` at the top of the control section) took a noise run from
30 s to 8 s, a response run from 17 s to 6 s and a stability run from 38 s to 20 s, and four
operating points of the array from 18 s to 8 s. The figures agree to the fifth digit, for example
pm_deg 89.4334 against 89.4333 and mm_offset_mv -7.7675 against -7.7646. The five benches now start
with that line, still without the transient fallback, and `signoff sim` of each at the three
corners with the benches of commit 848ef63 met every row as before. The THD bench took the same
line in commit fb4daf9 and met its rows at the three corners in the clean-clone run of that commit.

The path bench took it in the same commit, and in that run its transient at slow_cold, cpar 1.3,
stopped at 30.03 us with "timestep too small" at node avdd, when autozero opens, from the operating
point that gmin stepping had found. The path bench therefore keeps the direct iteration. So do the
calibration, power-up, trial and pseudo_r benches, whose operating points converge in it or that
hold a single operating point.
