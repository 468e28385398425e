# Comparator: offset above 1.5 mV with a low-gain preamp

## What was seen

With output offset storage behind a preamp on plain diode loads (gain about 6), the trip point over eight mismatch seeds at typical had a sigma of 2.24 mV, referred to outp - outn, with single seeds at +3.1 mV and -3.6 mV (tb_comparator.py mismatch 8, decks tb_comparator_trip_typical_seed*.sp as generated for that revision, mos_tt_mismatch and cap_typ_mismatch). The limit is 1.5 mV sigma.

## Cause

Offset storage removes the preamp's own offset, but the StrongARM's offset is only divided by the preamp gain. The signal also reaches the preamp at about 0.57 of (outp - outn), because Cin shares ip and in with the threshold cap and the preamp gate. A latch offset of several millivolts therefore came through at about 2 mV.

## Fix

Cross-coupled NMOS loads at 0.7 of the diode width were added to the preamp, which raised its gain to about 19. The same eight seeds then gave a sigma of 0.73 mV and a mean of +0.01 mV. The load ratio is kept at 0.7 so that mismatch cannot make the load regenerate.
