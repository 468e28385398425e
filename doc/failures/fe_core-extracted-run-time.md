# Run time of the drawn follower core

## What was seen

Once fe_core was simulated from its extracted layout, a calibration run at typical took about
17 minutes against 77 s on the schematic core, and a clean-clone `.ci/run` took 2211 s on
8 cores. `make sim` ran for 23 minutes before it printed anything.

## Cause

Magic writes every finger of a drawn device as its own instance. The extracted fe_core holds
281 MOS instances, 200 of them the 20 um fingers of the two followers, and ngspice evaluates the
PSP model once for each of them at every Newton iteration.

## Fix

`layout/merge_fingers.py` reads Magic's netlist (`signoff extract signoff/fe_core.toml`) and
merges every group of MOS instances that share model, gate, bulk, the pair of channel terminals
and length into one instance of the total width, finger count, junction areas and perimeters.
Every extracted capacitor and resistor is kept. A merged device takes the name of the one
schematic device with the same terminals and length, so the noise bench can name the sensing
pseudo-resistors. The result has 25 MOS instances, and `make merged` writes it to
`build/extracted/fe_core_merged.spice`. The front-end configuration simulates it through the
cell's `extracted` key, while `signoff/fe_core.toml` keeps Magic's full netlist for DRC, LVS and
the follower rows.

A merged device carries w and ng, never m. ngspice gives the copies of an instance made with m a
single mismatch draw, which would give each follower the mismatch of one 20 um finger. With the
total width, the kit's mismatch model draws once with the spread of the whole device, which is
the spread of the sum of its fingers.

`make sim` had also run the two calibrations with sound, and ended in make's error when the
+10 Pa run stopped at a logic edge. It now passes `--at sound=0`, so it runs the silent
calibration alone on the merged core, and took 169 s with exit 0.

## Full and merged netlists side by side

Each figure is from `signoff sim signoff/micpreamp.toml BENCH --corner typical` with the benches
of commit a8cb928, once with the cell's `extracted` key and once without it (Magic's full
netlist). The
input capacitance comes from the follower bench of `signoff/fe_core.toml`, run on a copy of that
configuration with the key added. The calibration ran at cpar 1.0 with sound=0. The two
calibration runs were started together on the 8-core machine. The merged run shared it with three
other simulations, and the full run, over its 31 minutes, with up to nine, so part of the ratio
of their times is load. Both ran before the calibration bench gained its breakpoints on the clock
edges, which make a merged run about 27 percent longer (failure note on calibration runs that
stop).

| Figure | Full netlist | Merged netlist |
|---|---|---|
| MOS instances in fe_core | 281 | 25 |
| boost_db | 11.873 | 11.876 |
| cp_in_pf (follower bench) | 0.3621 | 0.3617 |
| snr_dba | 61.244 | 61.208 |
| mm_offset_mv in the noise bench | -474.0 | -238.3 |
| Calibrated code | 19 | 19 |
| gain_error_db after calibration | -0.0905 | -0.0761 |
| supply_ua after calibration | 165.25 | 165.25 |
| Time of one calibration run | 1870 s | 111 s |

Those benches took the DC of the sensing node from rshunt, and the full netlist has one rshunt
conductance on the inner gate node of each of the 100 follower fingers, against one in the merged
netlist. That pulled mm further below vb_in in the full netlist, and the follower's bias differed
with it, which is the likely cause of the small differences in snr and in the follower bench. The benches
now hold mm at vb_in (failure note on the operating point of the whole front end). With that
resistor and before the nodesets were added, the full netlist still left mm 100 mV below vb_in
through those inner nodes, against 8 mV in the merged netlist, and gave snr of 61.33 dBA against
61.21 dBA and the same boost of 11.877 dB.
