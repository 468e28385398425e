# Comparator: threshold scaled by input parasitics

## What was seen

With ip and in sampled on vth_n and vth_p during autozero, the signal reached the inputs at about 0.68 of (outp - outn), while the sampled threshold arrived at full size. For a differential input of V_th + 5 mV, ip - in settled at -149 mV instead of a few millivolts, so the trip point would sit near V_th/0.68 (typical, tb_comparator_debug.sp as generated for that revision).

## Cause

Charge conservation on each input gives ip - in = a(outp - outn) - V_th, where a is Cin over the total capacitance on the node. The preamp gate alone is about 175 fF (preamp_op.sp), and its value moves with bias, so a is far from 1 and not stable.

## Fix

Both inputs are now sampled at vcm, and the threshold is injected by a third unit cap on each side (XTP, XTN, half of Cin) whose bottom plate swaps between vth_p and vth_n when autozero ends. Signal and threshold then share the same divider, and the trip point depends only on the ratio of matched cmim units. A short inverter delay (az_d) moves the bottom plates after the inputs are already floating. The remaining systematic trip error is below the 0.03 mV search resolution at all three corners (tb_comparator.py trip).
