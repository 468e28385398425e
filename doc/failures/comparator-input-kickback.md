# Comparator: kickback on the cap-coupled inputs

## What was seen

The first cut drove the cap-coupled inputs ip and in straight into a PMOS-input StrongARM latch with a 20/2 um pair. When strobe_h rose, both inputs jumped from about 1.6 V to 2.5 V, the pair turned off and the latch outputs stalled near 0.2 V. cmp_h never switched, at +5 mV or at -2 mV (typical, tb_comparator_debug.sp as generated for the first-cut circuit).

## Cause

The inputs float on 387 fF after autozero. At the start of evaluation the tail node rises and the channel of the large pair forms, and that charge is comparable to the input caps. The common-mode kick moved the gates by about 0.9 V, far more than the pair's headroom.

## Fix

An unclocked PMOS preamp (2 uA from ib_cmp) now sits between the input caps and an NMOS-input StrongARM, so the clocked devices no longer see the floating nodes. The latch inputs (la, lb) are AC-coupled to the preamp and reset to vcm during autozero. Their own kickback is about 0.4 V common mode and recovers in precharge.
