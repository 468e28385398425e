# Small-signal operating point at fast_hot with mismatch

## What was seen

The supply bench with mismatch samples at fast_hot (`signoff sim signoff/micpreamp.toml -j 3
supply --corner fast_hot --samples 10`) found no operating point in 8 of 10 samples. The first
operating point, with preset and autozero high, converges. The second, with both opened for the
ac analysis, fails dynamic gmin stepping, true gmin stepping and source stepping, and the bench
stops with "AC operating point failed" and no figure. The nominal fast_hot run converges.

The same bench on the core of c4495b9, before any change for supply rejection, failed in 7 of 10
samples. On commit d12300c the response bench at code 0 (`signoff sim signoff/micpreamp.toml -j 3
response --corner fast_hot --at code=0 --samples 10`) and the noise bench (`signoff sim
signoff/micpreamp.toml -j 3 noise --corner fast_hot --samples 10`) failed in 8 of 10 samples in
the same way.

## Cause

The comparator's sampled inputs ip and in have no DC path once autozero opens. Each is sampled by
an NMOS and a PMOS switch, and the PMOS switch's drain sits in an n-well on avdd, as in the PGA's
old autozero switch (failure note on the PGA autozero switch leakage). At fast_hot that drain
pushes about 90 fA into the node at vcm, and the NMOS switch and rshunt pull back only about 6 fA.
The net current falls as the node rises, so ip and in settle near 2.9 V, 1.1 V above vcm, where
the slope of the net current is about 2e-14 S. The preamp's tail follows them to within 0.2 V of
avdd. The nominal run and the converging sample 5 both put ip at 2.89 V. The nodesets start both
nodes at vcm, the level that autozero leaves, and in most mismatch samples Newton does not reach
the far solution once the gmin steps end.

The leakage itself hardly depends on the sample. The current into ip at vcm was 88.4 fA on the
nominal models, 88.1 fA in sample 1 (fails) and 87.2 fA in sample 5 (converges), so mismatch only
decides whether the iteration lands. The latch gates la and lb rise in the same way, but the
latch's tail is off while strobe is low, so nothing depends on their level.

## Reduced decks

Every deck is a copy of the run.sp of a failing fast_hot sample (sample 1 where the table names
no other), run with the sign-off start-up file and the operating point with preset and autozero asserted,
then opened with alter as in the bench. The first operating point put ip, in, la and lb at vcm
(1.8003 V), mm, mm_d and vbf at 1.1526 V and vgp and vgn at 1.8155 V.

| Deck | Second operating point |
|---|---|
| As generated | fails (samples 1, 2 and 3) |
| mm and mm_d held at 0.32 avdd through 1 GOhm | fails (samples 1, 2 and 3) |
| vbf held at 0.32 avdd and pbias at its first level through 1 GOhm | fails (samples 1, 2 and 3) |
| guard held to sub through 1 GOhm | fails (samples 1, 2 and 3) |
| vgp and vgn held at 0.5 avdd through 1 GOhm | fails (samples 1, 2 and 3) |
| la and lb held at 0.5 avdd through 1 GOhm | fails (samples 1, 2 and 3) |
| ip and in held at 0.5 avdd through 1 GOhm | converges (samples 1, 2 and 3) |
| ip, in, la and lb held | converges (samples 1, 2 and 3) |

In the failing deck, dynamic gmin stepping reached 1e-15 S and only its last solve, without the
stepping conductance, failed. `set ngdebug` named no node there, because no NaN appeared, and the
node table printed at the end held NaN after the later fallbacks. A node-to-ground conductance
from `.option gshunt` then took the place of the stepping conductance, to follow the solution
towards zero:

| gshunt (S) | ip (V) | in (V) | la (V) | Preamp tail (V) | vgp (V) | guard (V) |
|---|---|---|---|---|---|---|
| 1e-15 | 2.672 | 2.669 | 2.672 | 3.196 | 1.740 | 1.582 |
| 3e-16 | 2.824 | 2.821 | 2.824 | 3.347 | 1.764 | 1.598 |
| 1e-16 | 2.870 | 2.867 | 2.870 | 3.389 | 1.770 | 1.603 |
| 1e-17, 1e-18, 1e-20 | fails | | | | | |

Only the comparator's nodes move by hundreds of mV between the converged rows.

A voltage source on ip (in held at 1.8 V) gave the net current that the circuit pushes into ip,
from a dc sweep with autozero open in sample 1. Removing one switch at a time names the source:

| ip (V) | 1.0 | 1.4 | 1.8 | 2.2 | 2.6 | 3.0 | 3.4 |
|---|---|---|---|---|---|---|---|
| As drawn (fA) | 839 | 304 | 88 | 24 | 7.1 | -2.5 | -13.7 |
| PMOS switch XSPP removed (fA) | -2.6 | -4.4 | -6.3 | -8.4 | -10.8 | -13.7 | -17.4 |
| NMOS switch XSPN removed (fA) | 844 | 307 | 91 | 28 | 12.8 | 5.2 | -3.1 |

## Fix

The benches hold ip and in near the level that autozero leaves, through 1 TOhm with `noisy=0`, in
the same way as the sensing nodes. `benches/sensing_dc.spice` ties them to vcm for the response
and noise benches. `benches/supply.spice` ties them to a source of 0.5 avdd without an ac part, so
that the hold carries no ripple. Against the leakage above, the hold leaves ip and in 70 mV above
vcm at fast_hot (1.870 V in sample 1, sample 5 and the nominal run), and with some 0.6 pF on
each node it acts only below about 0.25 Hz. The latch gates still rise to 2.89 V, which does no
harm. Every second operating point of the runs below finished in dynamic gmin stepping, and no
run log holds "Transient op started".

## Figures

The mismatch runs at fast_hot on commit 76070ad converge in all ten samples:

| Bench | Command | Nominal | Ten samples |
|---|---|---|---|
| supply | `signoff sim signoff/micpreamp.toml -j 3 supply --corner fast_hot --samples 10` | -59.754 dB | -65.816 to -56.803 dB (sample 4), sigma 3.2 dB |
| response, code 0 | `signoff sim signoff/micpreamp.toml -j 3 response --corner fast_hot --at code=0 --samples 10` | 1.2226 Hz, 26.418 dB | 1.143 to 1.280 Hz, 26.411 to 26.426 dB |
| noise | `signoff sim signoff/micpreamp.toml -j 3 noise --corner fast_hot --samples 10` | 60.433 dBA | 60.414 to 60.447 dBA |

The nominal figures, from `signoff sim signoff/micpreamp.toml -j 3 BENCH --corner CORNER
--samples 0` on d12300c (before) and 76070ad (after):

| Figure | Corner | Before | After |
|---|---|---|---|
| supply rejection_db | typical | -60.773 dB | -60.772 dB |
| | slow_cold | -58.069 dB | -58.106 dB |
| | fast_hot | -59.754 dB | -59.754 dB |
| response f_low_hz, code 0 and 31 | typical | 0.12879 and 0.12387 Hz | 0.12878 and 0.12387 Hz |
| | slow_cold | 0.12177 and 0.12177 Hz | 0.12177 and 0.12177 Hz |
| | fast_hot | 1.2224 and 0.50344 Hz | 1.2226 and 0.50356 Hz |
| response band_db, code 0 and 31 | all three | unchanged (26.427 and 17.76 dB at typical) | |
| noise snr_dba | typical | 61.157 dBA | 61.157 dBA |
| | slow_cold | 61.418 dBA | 61.418 dBA |
| | fast_hot | 60.433 dBA | 60.433 dBA |

Every figure moved by at most its last digit except the supply rejection at slow_cold, which
improved by 0.037 dB (out_217_mv from 1.2469 to 1.2415 mV). At slow_cold the leakage into ip and in is far
below rshunt's 1 fA a volt, so before the hold both nodes sat at 0.73 V, a level set by the
sign-off options, and the preamp ran with its inputs 0.77 V below vcm. With the hold they sit 3 mV
below vcm, as after an autozero, and the 0.037 dB comes with that change of the preamp's bias,
which the outputs see through the comparator's input capacitors. The offsets of the sensing nodes, which rest on femtoamps through 1
TOhm, moved by up to 0.03 mV (mm_offset_mv -6.4464 to -6.473 mV at fast_hot).

## State

Fixed in the benches. The supply-rejection mismatch row runs at typical and fast_hot.

The same bench at slow_cold with ten samples (`signoff sim signoff/micpreamp.toml -j 3 supply
--corner slow_cold --samples 10`) converged in every sample on both commits, but sample 1 gave
-49.53 dB (3.34 mV a volt at 217 Hz) against the limit of -54 dB, before and after the hold alike.
At slow_cold the PGA's virtual grounds sit at 0.125 V and vbf 266 mV below vb_in in that bench,
levels that rshunt sets, so the figure may rest on the sign-off options rather than on the
circuit. It is open, and the row leaves slow_cold out.

In the chip ip and in rise in the same way after the last autozero of a calibration, at about
0.15 V a second on some 0.6 pF at fast_hot, until they reach the level above. The comparator is
idle then, and the next autozero restores vcm, so this needs no change of the circuit.
