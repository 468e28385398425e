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

Not applied, because the bench line and the measurement package are outside the layout work.
Either the follower, pseudo-resistor and dummy groups leave the noise bench's post line (the pga
group still matches, since the PGA is simulated from its schematic), or `measure.snr` reports an
empty group as a note. The groups then need a schematic run (`--schematic`) to split the noise.
