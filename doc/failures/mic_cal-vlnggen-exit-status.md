# vlnggen exit status

## What was seen

`ngspice vlnggen broken.v` on a module with a syntax error printed Verilator's error and `Exiting due to 1 error(s)`, but ngspice returned exit status 0. No library was written.

## Cause

The vlnggen script ends with `quit` when Verilator or the compiler fails, and ngspice reports success for a script that quits.

## Fix

A build of `mic_cal_cosim.so` must delete the old library first and test that the new one exists afterwards. Otherwise a stale library from an earlier build is simulated, or the failure shows up only when `d_cosim` cannot load the file.
