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

## Guard behind the sensor link

The stop at ss_hot_low_supply came from the guard node. The reduction ran on copies of the deck
that `signoff sim signoff/crossings/micpreamp.toml response --corner ss_hot_low_supply --at code=0
-j 1` generates, each taking the operating point with preset and autozero asserted and then the one
with some of them opened:

| Deck | Operating point |
|---|---|
| Preset and autozero opened, as in the bench | fails |
| Autozero opened, preset held | converges (vgp 258 mV below outp, comparator inputs at 2.32 V) |
| Preset opened, autozero held | fails |
| One preset switch opened, the gates of the other three on avdd | fails for XMpsg (guard) alone, converges for XMpsm, XMpsd and XMbfs |
| XMpsg open, guard pseudo-resistor pair replaced by 1 TOhm | converges |
| XMpsg open, comparator removed | converges |
| XMpsg open, PGA removed and outp, outn driven | fails |
| fe_core alone, ports from ideal sources | converges, guard 97 mV below sub |
| fe_core alone, with the sensor and the fixture's two 1 mOhm links | fails |
| XMpga, XMpgb and XMpsg with sub from a source, and 1 mOhm from guard to a node with nothing but rshunt | fails |

With only XMpsg open, dynamic gmin stepping stalled at 6.05e-15 S. The same deck converged with
rshunt=1e14 and put guard 293 mV below sub.

### Cause

With preset open, the guard's only DC path is its pseudo-resistor pair to sub. About 20 fA leave
the guard side of the pair, some 7 fA through the junction of XMpsg and the rest through rshunt on
guard, prg and the inner nodes of the devices, so the pair sits 20 to 540 mV away from zero bias.
With rshunt=1e17 the current fell to 7.6 fA and guard rose to 32 mV below sub at ss_hot_low_supply.
The pair's small-signal conductance, from a 0.1 fA step into guard in the five-device deck (sub at
1.538 V), is small at every corner:

| Corner | Guard below sub (mV) | Conductance (S) |
|---|---|---|
| ss_hot_low_supply | 97 | 2.1e-13 |
| typical | 273 | 7.7e-14 |
| fast_hot | 23 | 5.6e-13 |
| slow_cold | 535 | 7.2e-14 |

The bench fixture joins the sensor's guard and substrate terminals to mic_guard and mic_sub through
1 mOhm, so that the boost bench can rewire the sensor. That puts 1e3 S on the guard node next to a
conductance of about 1e-13 S. In double precision a diagonal entry of 1e3 S carries that smaller
conductance only to about 2e-13 S, so it is lost in rounding, and the solution either fails or
lands on a guard level that depends on the rounding. Which corner fails then depends on the pivot
order, as when the comparator was removed here, or the coupling capacitors on the drawn core
earlier. The five-device deck (sub at 1.538 V) shows it directly:

| Link from guard | ss_hot_low_supply | typical | fast_hot | slow_cold |
|---|---|---|---|---|
| 1 mOhm | fails | 1.094 V | 1.525 V | 0.850 V |
| 10 mOhm | 1.574 V | fails | 1.533 V | fails |
| 0.1 Ohm | 1.430 V | 1.231 V | 1.510 V | 0.966 V |
| 1 Ohm | 1.431 V | 1.249 V | 1.512 V | 0.987 V |
| none | 1.441 V | 1.265 V | 1.515 V | 1.003 V |

The far node adds its own rshunt, so the linked rows sit a few mV below the row without a link,
and 1 kOhm gave 1.432 V at ss_hot_low_supply. The guard level was also wrong where the benches
converged. At code 0 the response bench put mic_guard 451 mV below mic_sub at typical with the 1 mOhm
links, against 293 mV with 1 kOhm, and 695 against 556 mV at slow_cold.

### Fix

The bench fixture joins the sensor through 1 kOhm links, noiseless because they stand for wiring.
That is within 1e10 of the guard's conductance, and below 1e-3 of the sensor's impedance in band.
The boost bench's reference still opens the links to 1e15 and grounds the sensor through 1 mOhm,
which leaves no weak node beside a large conductance. The first runs of the fix altered the links
to 1 kOhm in the response and boost benches alone, which gave the figures below. Every bench that
includes the fixture now has the same links. The calibration at typical moved from -0.101 to
-0.075 dB with the guard at its right level, and the snr row at fast_hot from 60.40 to 60.42 dBA
(`signoff sim signoff/micpreamp.toml calibration --corner typical` and `signoff sim
signoff/micpreamp.toml noise --corner fast_hot`, on the follower of 1600/0.75 um). A first try
with noisy 1 kOhm links cost 0.18 dB of SNR at fast_hot.

| Bench | Corner | Before | After |
|---|---|---|---|
| response, low corner at code 0 and 31 | typical | 0.12885 and 0.12393 Hz | 0.12509 and 0.12099 Hz |
| | slow_cold | 0.12326 and 0.12326 Hz | 0.11909 and 0.11909 Hz |
| | fast_hot | 1.2213 and 0.50381 Hz | 1.2199 and 0.49992 Hz |
| | ss_hot_low_supply | stopped | 0.19219 and 0.14424 Hz |
| boost | typical | 11.8775 dB | 11.8776 dB |
| | slow_cold | 11.8619 dB | 11.8621 dB |
| | fast_hot | 11.8908 dB | 11.8909 dB |
| | ss_hot_low_supply | stopped | 11.8592 dB |

The band gains of the response bench (26.198 and 17.532 dB at typical) did not change. The low
corner moved by up to 3.4 percent with the corrected guard level, against a limit of 25 Hz. The
main corners ran with `signoff sim signoff/micpreamp.toml response --corner CORNER -j 1` and
`signoff sim signoff/micpreamp.toml boost --corner CORNER -j 1`, and the crossing with
`signoff sim signoff/crossings/micpreamp.toml response --corner ss_hot_low_supply --at code=0,31
-j 1` and the same call for boost. Every operating point of those runs finished in dynamic gmin
stepping.
