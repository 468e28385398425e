# PGA: common-mode loop margin of 29 degrees

## What was seen

The first cut drove all eleven units of each folding sink from the CMFB mirror node cmy. The common-mode loop, broken at the sense gates of the differential difference pairs, crossed over at 3.7 MHz with 28.7 degrees of phase margin at code 0 and 32.1 degrees at code 31, typical corner (stb.sh with stb_tmpl.sp in the pga run folder). The limit is 45 degrees.

## Cause

The mirror master on cmy carries 2 uA and sees the gates of 22 sink units of 4 um length, about 0.9 pF, so its pole sat near 2.8 MHz. That is below the loop crossover, which was set by the mirror ratio of 11.

## Fix

Each sink was split into 8 units on the fixed NMOS bias ibn and 3 units on cmy. The loop gain and the gate load on cmy both fell, and the same testbench then gave 74.9 degrees (code 0) and 77.6 degrees (code 31) at typical, and at least 74.6 degrees at slow_cold and fast_hot. The three controlled units can still move each sink by plus or minus 6 uA, which is far more than the mirror mismatch between the PMOS and NMOS references.
