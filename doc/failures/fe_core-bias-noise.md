# Follower source bias: noise boosted with the signal, and a DC set by leakage

## What was seen

The first noise run at typical gave 47.6 dBA. The A-weighted shares referred to V_M were 27.4 uV
from the bias mirrors, 6.9 uV from the active follower and 6.5 uV from the PGA
(`signoff sim signoff/micpreamp.toml noise --corner typical`).

The filter that cured this put a TOhm pseudo-resistor pair between the bias mirror and the
sources' gate node pbias. With preset and autozero released, pbias sat 315 mV below its mirror
at typical and the follower ran at 42.4 uA instead of 30 uA, while fast_hot showed 40 mV and
32.1 uA (operating point of the noise bench, printed by hand). The offset is the leakage at pbias
and the 1 POhm of rshunt flowing through the pair, so the small-signal benches measured a bias
that the chip would not have.

## Cause

The active follower's current source shares its gate with the bias mirror, so the mirror's noise
reaches sub as a current. Bootstrapping feeds sub back to mm through Cp2 and C0, which raises that
noise by the same factor of about 6 as the follower's own noise. The dummy side is not
bootstrapped, so the two do not cancel.

A filter that removes this noise must have a corner of a few Hz with a cap_cmim of reasonable
size, so its resistor must be of the order of 10 GOhm. A diode-connected pseudo-resistor at zero
bias ranges from about 1 TOhm (fast_hot) to beyond 100 TOhm (typical and slow_cold), where the fA
that leak at pbias, or that rshunt draws, set its DC.

## Fix

The filter element XMbf is biased instead of diode-connected. The bias leg's 2 uA also runs
through a replica XMbr whose drain sits 0.4 V (XRbr) above its gate, and XMbf shares that gate.
XMbf therefore sees the replica's VSG less 0.4 V at zero VDS, and its resistance follows the
replica's current density instead of the threshold. It is 13 GOhm at fast_hot, 65 GOhm at
typical and 0.3 TOhm at slow_cold. With 10 pF (XCbf) the corner is 1.2 Hz at fast_hot, and
XMbf's own noise is 0.20 uV at V_M there and 0.07 uV at typical. The preset switch XMbfs still charges pbias at
power-up.

The noise bench prints the bias at its operating point with preset and autozero open
(`signoff sim signoff/micpreamp.toml noise --corner CORNER`):

| Figure | typical | fast_hot | slow_cold |
|---|---|---|---|
| follower_ua (design 60) | 59.66 | 60.12 | 58.75 |
| dummy_ua (design 30) | 29.91 | 30.14 | 29.46 |
| filter_offset_mv, pbias less its mirror | -0.33 | -0.14 | -0.97 |
| filter_gohm, XMbf | 65.1 | 13.3 | 298 |
| source_vsd_v, XMsrc | 1.20 | 1.35 | 1.09 |
| source_vdsat_v, XMsrc | 0.17 | 0.18 | 0.16 |

The source keeps at least 0.9 V above its saturation voltage at every corner. The replica's
two drops put ib_fe at 0.28 V at slow_cold, where the bias block's sink XMfe1 has 0.20 V of
saturation voltage. Note that the
sensing node mm sits 477 mV below vb_in at slow_cold in the same operating point, through its own
pseudo-resistor. If mm sat at vb_in, sub would rise by that amount and the source would keep
0.45 V above saturation, which still holds the 130 mVp that 20 Pa puts on sub.
