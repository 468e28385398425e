# Follower core layout

`layout/fe_core.py` draws fe_core on IHP SG13G2 and writes `build/gds/fe_core.gds`. KLayout
draws each kit device from its PCell, one at a time, and gdstk places and wires them. Run it with
the interpreter that has KLayout's module:

```
make layout
make picture
```

The second command also writes `doc/fe_core_layout.png`.

## Floorplan

The devices sit in two rows on either side of a routing channel, which holds one Metal4 track for
each net. Every device terminal leaves its group as a vertical drop, in Metal3 from the upper row
and in Metal5 from the lower row, so drops of the two rows never meet.

The cell is split into a quiet half on the left and a busy half on the right. The quiet half holds
mm, mm_d and guard and every device that touches them. The busy half holds the bias, the injector's
switches and every net that follows avdd, over an n-well on avdd, and its ports leave on the right.
No track of one half passes the other's drops, because in band 0.1 fF from avdd to mm moves the
output by about 1 mV for each volt of avdd.

| Half, row | Groups, left to right |
|---|---|
| Quiet, upper | the followers ABBA, the preset switches, the vbf filter device and its bypass |
| Quiet, lower | dummy-node capacitors, the vbf capacitor, the pseudo-resistor pairs, the injector capacitors |
| Busy, upper | the vb_in side of the vbf filter, the injector's switches, its inverter PMOS, the bias filter, the gate capacitors on pbias |
| Busy, lower | the rppd array, the current sources and the bias replica, the cascodes |

Each follower is split in two halves of equal fingers, and each half has its own n-well on its
source with a dummy finger at either end. The rppd array has a dummy at each end and sits in an
n-well on avdd, which is the bn terminal that the schematic gives every rppd. Substrate ties run
along the outer edge of both rows. The ports are labelled on Metal2 at the end of their tracks, avdd, vb_in, inj_lo, inj_hi, inj_h
and ib_fe on the right and the others on the left.

## Redrawing after a change of sizes

The tables at the top of the script (`MOS`, `RES`, `CAP`) hold every device's size and nets.
Change them to match `circuit/fe_core.spice`, run `make layout`, then check the cell:

```
signoff run signoff/fe_core.toml
```

The run takes about 7 s and checks DRC, LVS, extraction and the follower rows at three corners.

The script stops with a message when a device in the tables is not placed, a net has no track in
`TRACKS`, a follower has an odd finger count, or a node of the bias string is not a jumper
between neighbours. A new device must also be added to a group in `build()`, and a new net to
`TRACKS`.

## Merged netlist for the front-end benches

Magic writes each finger of a drawn device as an instance of its own. With the 241 MOS instances of
the extracted core, a calibration transient takes ten or more times as long as with the merged
netlist. `make merged` extracts the core with `signoff extract signoff/fe_core.toml fe_core` and
runs `layout/merge_fingers.py`, which merges the fingers of each device into one instance of the
total width, finger count and junctions, keeps every extracted capacitor, and names each merged
device after its schematic device. The front-end configuration reads the result,
`build/extracted/fe_core_merged.spice`, through the cell's `extracted` key. The fe_core
configuration keeps Magic's full netlist.
