# PGA: stability bench has no operating point at slow_cold

## What was seen

At slow_cold, benches/stability.spice with the comparator cell on the PGA outputs failed every operating point: gmin stepping, source stepping and the transient operating point ("timestep too small") all failed. Each attempt took about three minutes (op_plain.sp, op_ns.sp, op_fc.sp and op_az.sp in the stabrepro folder of the pga2 run folder). The same failure appeared with the first-cut OTA in place of the new one, with .nodeset on the virtual grounds, and with autozero closed. Typical and fast_hot converged.

## Cause

Without the comparator cell the first operating point converged through the transient fallback (stab_nocmp.sp), so the comparator's floating input nodes, which only switch leakage holds at DC, are the main cause. Even then the next operating point, computed again for the first .ac run, failed, because ngspice solves each .ac operating point from the start and the virtual grounds of the PGA are held by more than 1e15 Ohm at slow_cold.

## Fix

The bench now loads each output with the comparator's two input capacitors to ground instead of the comparator cell, and it holds the autozero of the shifters on a buffer of its own that starts low. This is enough at typical and fast_hot. The slow_cold rows are still not measured, so the autozero margin at slow_cold is open.
