# PGA: stability bench could not find the OTA subcircuit

## What was seen

The first version of benches/stability.spice instantiated pga_ota, pga_feedback and the input capacitors directly and included circuit/micpreamp.spice for the cell library. `signoff sim signoff/micpreamp.toml stability --corner typical` stopped at every code with "unknown subckt: xa ... pga_ota".

## Cause

signoff writes into a run only the cells that the deck instantiates, reached from its top-level instance lines. The deck rebuilds the pga from its parts and never instantiates the pga cell, so circuit/pga.spice was not written at all. The micpreamp subcircuit in the included top level is not instantiated either, so its pga instance did not count.

## Fix

The deck now includes $ROOT/circuit/pga.spice itself. signoff drops the pga definition from an included file, since pga is a listed cell, and keeps pga_ota, pga_feedback and pga_pseudo_r. Note that the bench therefore always simulates the schematic of these parts, even after the pga gets a layout.
