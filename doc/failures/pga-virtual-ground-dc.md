# PGA: virtual-ground operating point lost in the simulator

## What was seen

With the top plate (PLUS) of every Cin and Cf capacitor on the virtual grounds vgp and vgn, the operating point of the closed-loop PGA failed every gmin and source stepping pass. ngspice fell back to a transient operating point that put the virtual grounds at 1.91 V against outputs at 1.65 V (typical, op.sp in the pga run folder), and after a later edit the typical operating point came back as NaN. A bench that drove the feedback network alone (pr.sp) showed about 1.5 pA flowing into vg with only 0.3 fA in the pseudo-resistor.

## Cause

The kit's cap_cmim places a 55 mOhm resistor in series with the PLUS terminal. At DC the capacitor's inner node hangs on that resistor alone, so rounding in its voltage shows up as femtoampere currents (about 3.5 fA per capacitor in a one-capacitor deck, capleak.sp). Forty-nine such currents on a node whose only DC path is a pseudo-resistor of tens of TOhm move the node by hundreds of millivolts and spoil the Newton iteration.

## Fix

The MINUS plate, which has no series resistor, now faces the virtual ground in every Cin and Cf capacitor. The typical operating point then converges in gmin stepping and puts vg 74 mV below the outputs, which is the real junction leakage through the pseudo-resistor. At slow_cold the pseudo-resistor exceeds 1e15 Ohm, so vg there is still set by femtoampere leakage (1.89 V against 1.50 V outputs) and some operating points need the transient fallback. Note that the silicon also leaves vg to leakage between autozero phases, so the input common-mode range must absorb a few hundred millivolts.
