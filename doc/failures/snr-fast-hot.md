# SNR below 60 dBA at fast_hot

## What is seen

The first cut gave 60.1 dBA at typical, 60.4 dBA at slow_cold and 59.2 dBA at fast_hot against
the limit of 60 dBA at every corner (`signoff sim signoff/micpreamp.toml noise --corner
fast_hot`). The current design gives 60.56, 60.89 and 59.76 dBA, so the row is still missed at
fast_hot by 0.24 dB, and the 0.5 dB that the extracted core will need is not there either.

The noise bench prints each line of the noise budget, referred to V_M and A-weighted. The
source and pseudo_r groups are parts of other.

| Group (uV) | typical | fast_hot | slow_cold | Budget at fast_hot |
|---|---|---|---|---|
| follower (XMsf) | 5.56 | 5.90 | 5.39 | about 6.0 |
| degeneration (XRdeg) | 0.75 | 0.91 | 0.66 | 0.5 |
| dummy side | 1.56 | 1.74 | 1.46 | 1.2 |
| pga | 3.10 | 3.55 | 2.98 | 1.5 |
| other | 0.70 | 1.24 | 0.55 | 0.5 |
| of it source and its bias filter | 0.32 | 0.45 | 0.26 | |
| of it sensing-node pseudo-resistor | 0.27 | 0.86 | 0.20 | |
| Total | 6.63 | 7.27 | 6.39 | 6.4 |
| SNR (dBA) | 60.56 | 59.76 | 60.89 | 60.9 |

## Cause

The follower's noise reaches V_M multiplied by (C_M + Cp,in + C0 + Cp2 + C_gate)/C_M, and its
own share sits at the floor of about 5.9 uV at fast_hot. What is left for the rest of the path
at 60 dBA is 3.8 uV, and the PGA alone takes 3.55 uV. The PGA's share is its input pair's noise
times (Cin + Cf + C_pair)/Cin, divided by the front-end gain from V_M to sub, which is 0.65.
That gain is low because the follower's gate-drain capacitance (0.34 pF at 2000 by 0.75 um) is
not bootstrapped and adds to Cp,in.

## Attempts

Each figure comes from `signoff sim signoff/micpreamp.toml noise --corner fast_hot` unless
another bench or corner is named. The follower shares are those of XMsf alone.

| Attempt | Result at fast_hot |
|---|---|
| Source bias filter with a replica-set element, follower at 60 uA, 1000/1 um (fe_core-bias-noise.md) | 59.38 dBA, follower 6.27 uV against 6.35 uV at 30 uA; its flicker rose from 5.10 to 5.46 uV |
| Follower sizes at 60 uA: 700/1, 1000/0.7, 1000/1, 1200/0.8, 1400/1, 1500/0.75, 1500/1, 1800/0.8, 2000/0.5, 2000/0.75, 2000/1, 2500/0.75 um | 6.70, 6.43, 6.27, 6.13, 6.11, 5.98, 6.08, 5.94, 6.14, 5.90, 6.20, 6.01 uV; the SNR moved only from 59.38 (1000/1) to 59.40 dBA (2000/0.75), because the wider device lowers the front-end gain |
| The same sizes at 30 uA: 1000/1, 1400/0.75, 2000/0.75 um | 6.38, 6.26, 6.32 uV |
| Dummy at 10 pF with a 2000/0.75 um dummy follower | 59.77 dBA, dummy side 2.67 to 1.74 uV |
| Dummy at 15 pF, or a dummy follower of 1000/1 or 3000/0.75 um | 59.81, 59.72 and 59.77 dBA; 10 pF with the matching 2000/0.75 um device is kept |
| Drain of the follower bootstrapped by a PMOS cascode whose gate follows sub through an NMOS level shifter | PGA pair share 2.19 to 1.81 uV, but the shifter adds 2.67 uV and the total falls to 59.54 dBA |
| The same with a 400 kOhm and 5 pF filter on the cascode gate | 58.73 dBA; the filtered node carries about 4.5 times the resistor's own noise instead of less |
| The same with a PMOS diode shift and 10 pF to sub | 59.78 dBA at typical (shifter 3.2 uV); the fast_hot operating point fell back to a transient one |
| Follower at 75 uA | 59.82 dBA, 0.06 dB for 15 uA of supply current |
| Follower 3000/0.5, 2500/0.6, 1700/0.9 um at 60 uA | 59.52, 59.78, 59.91 dBA; finger counts of 20 and 10 instead of 50 gave 59.95 dBA |
| PGA: cascodes 25/2 um, sinks 128/16 um, top sources 69/16 um, sink resistors 2 um wide, tail 48 uA | 59.92 dBA (PGA 3.55 to 3.26 uV); not kept, see below |
| PGA common-mode units 20/8 um | common-mode loop phase margin 67 to 38 degrees (`stability --corner typical`), reverted at once |
| PGA input pair at 48 uA: 900/1.5, 1200/1, 1200/1.5, 1600/1, 1600/1.3, 2000/0.8 um | 59.85, 59.93, 59.85, 59.93, 59.87, 59.94 dBA, flat |

`python3 scripts/gmid.py noise --corner fast_hot --current 60u` repeats the follower sweep on a
lone device, with the factor above taken from its Cgg. It ranks 2000 by 0.75 um, 3000 by 0.5 um
and 3000 by 0.75 um within 0.15 uV of each other and every 2 um and 4 um device far behind. The
bench above is the judge between them, because the sweep does not see the gate-drain
capacitance lower the front-end gain.

The PGA changes gave 0.17 dB but made the array bench fall back to a transient operating point
at fast_hot (`signoff sim signoff/micpreamp.toml array --corner fast_hot` printed a gain of
-42.8 dB at code 7). Each of four single changes (cascodes, sinks, top sources, tail current)
also fell back at one code or another, while the first-cut PGA did not. The stop reproduces in
a reduced deck at code 7: the operating point converges when either preset or autozero stays
asserted, and fails only when both are released from the preset state at once. The PGA is
therefore kept as it was until the benches reach their operating points by construction.

## State

The row stays missed at fast_hot. The follower cannot go lower, and the remaining cuts need one
of the following:

- A front-end gain closer to one, by bootstrapping the follower's drain with a level shift whose
  own noise is filtered far below the band without a leakage-set DC.
- A PGA with chopped or complementary inputs, or a larger Cin, which is outside the OTA.
- The PGA changes above, once the array bench no longer falls back.
