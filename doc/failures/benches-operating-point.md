# Operating point of the whole front end

## What was seen

The path bench failed its operating point at every corner once the comparator was added, and at
slow_cold even with the comparator fixed. Runs fell back to a transient operating point and then
stopped with "timestep too small".

## Cause

Four effects were found by removing blocks one at a time.

- The comparator's input and coupling caps had PLUS on the nodes that float after autozero, the
  same trap as on the sensing node.
- ngspice's reltol of 1e-4 makes Newton fail to converge on nodes whose only DC path is a TOhm
  pseudo-resistor, such as the midpoint of each pseudo-resistor pair.
- Some codes need more than the default 100 Newton iterations.
- At slow_cold the pseudo-resistors exceed 1e16 Ohm, and the virtual grounds and the bias filter
  have no usable DC path left.

## Fix

- The comparator's caps were turned so that MINUS faces the floating nodes.
- The benches keep the default reltol of 1e-3, use itl1=1000 and itl4=100, and add rshunt=1e16.
  rshunt puts 10 POhm from every node to ground, which is more than an order of magnitude above
  the pseudo-resistors wherever their value matters (1.7 TOhm at fast_hot).
- Every bench starts with preset and autozero asserted, as after a calibration, and releases
  them before the measurement. The .ac and .noise benches take the operating point with both
  asserted and then open them with alter, so the small-signal analysis starts from the held
  levels.

The path bench then ran at slow_cold (111.4 mVp at code 16, `signoff sim signoff/micpreamp.toml
path --corner slow_cold`).
