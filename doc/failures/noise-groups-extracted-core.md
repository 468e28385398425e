# Noise groups lost on the extracted core

## What was seen

With the drawn core in every bench (`layout` in the fe_core cell of the main configuration),
`signoff sim signoff/micpreamp.toml noise --corner typical` simulated, but its post step stopped
with `group follower: regex 'xdut\.xfe\.(xmsf|xmsrc|xrdeg)\.' matches no device noise vector`,
so the snr row was not measured. Read without the groups
(`python3 -m measure.snr build/signoff/micpreamp.sim.noise/spec/noise/typical/noise.raw --signal-vp 0.01`),
the same run gives 60.49 dBA and 6.69 uV.

## Cause

The extracted netlist is flat and numbers its devices (`x0`, `x1`, and so on), so the schematic's
device names in the noise bench's groups no longer exist. `measure.snr` treats a group that
matches nothing as an error.

## Fix

The noise bench groups by block: one group for fe_core and one for the PGA, which match the
extracted and the schematic netlist alike. The split inside fe_core (follower, its source and
degeneration, pseudo-resistors, dummy side) comes from a schematic run
(`signoff sim signoff/micpreamp.toml noise --corner fast_hot --schematic`), where the device
names exist. After the change the same typical run gave 60.49 dBA, 6.69 uV in all, 6.13 uV of it
from fe_core and 2.63 uV from the PGA.
