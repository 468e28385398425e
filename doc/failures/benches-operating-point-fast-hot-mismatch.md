# Small-signal operating point at fast_hot with mismatch

## What was seen

The supply bench with mismatch samples at fast_hot (`signoff sim signoff/micpreamp.toml -j 3
supply --corner fast_hot --samples 10`) found no operating point in 8 of 10 samples. The first
operating point, with preset and autozero high, converges. The second, with both opened for the
ac analysis, fails dynamic gmin stepping, true gmin stepping and source stepping, and the bench
stops with "AC operating point failed" and no figure. The nominal fast_hot run converges.

The same bench on the core of c4495b9, before any change for supply rejection, failed in 7 of 10
samples. The failure therefore belongs to the operating point of the small-signal benches with
preset and autozero open, which the response and noise benches share, and not to the supply
revision. No row of those benches runs mismatch at fast_hot today.

## Attempts

A nodeset for the new filtered bias node vbf and its pair's middle node did not change the
failing sample.

## State

Open. The cause was not found. The supply-rejection mismatch row runs at typical, where all ten
samples converge. A reduced deck that keeps the sensing nodes, the PGA's virtual grounds and the
comparator's sampled nodes one at a time is the next step.
