# Layout script on resized resistors

## What was seen

A trial redraw of fe_core with the degeneration resistors at w=2u l=32u (netlist and script tables
edited in a scratch copy) failed DRC on pSD, EXTBlock and SalBlock spacing and on contacts near
pSD, and LVS found the rppd string split into pieces.

## Cause

The script placed every rppd at a fixed pitch of 2.5 um and took the height of the supply bar and
the well tie from the first resistor in the array. A wider body overlapped its neighbour's
implant and blocking layers, and a shorter first resistor put the tie across the longer bodies.

## Fix

Each resistor is now spaced by its own width plus 1.5 um, the supply bar and the tie sit above
the longest body, and supply ends reach the bar on Metal2. Jumpers join only neighbours of equal
length, and the script stops otherwise. The same trial then passed DRC and LVS, as did one with a
bias string of 14 units.
