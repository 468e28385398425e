# PGA: autozero switch leakage lifting the virtual ground

## What was seen

With a transmission-gate autozero switch (NMOS 4 um and PMOS 8 um, both 0.45 um long), the fast_hot operating point put the virtual grounds at 2.32 V against outputs at 1.80 V (op.sp in the pga run folder). The feedback-network bench pr.sp showed 0.37 pA of junction current from the PMOS switch into vg, against 13 fA from the NMOS switch.

## Cause

The PMOS switch's drain sits in an n-well tied to avdd. At 70 C on the fast corner its reverse junction current is about 0.4 pA, and the pseudo-resistor, which is above 500 GOhm at small signal, turns that into half a volt of offset between vg and the output.

## Fix

The autozero switch is now a single NMOS device (4 um by 0.45 um). Its junction faces the substrate and leaks about thirty times less, so vg settled 6 mV from the outputs at fast_hot in the same deck. The NMOS alone still meets the on-resistance limit because vg sits at vcm during autozero, where it has 1.5 V of gate drive at slow_cold.
