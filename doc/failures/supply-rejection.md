# Supply rejection of the front end

## What was seen

A ripple on avdd reached the differential output at -20.1 dB at typical, flat from 10 Hz to
10 kHz, against the limit of -54 dB (2 mV of output per volt of avdd) in the architecture's
"Revision for supply rejection and loud power-ups". The supply bench (benches/supply.spice) holds
mm and mm_d through 1 TOhm to a DC source of their own, so the figure is the circuit's. At 1 kHz
each volt of avdd moved mm by 7.9 mV, sub by 8.5 mV, mm_d by 1.4 mV and sf_d by 1.9 mV.

## Cause

Every path ends in the difference of sub and sf_d, which the PGA amplifies about 15 times. A
charge that a ripple puts on mm is multiplied about four times by bootstrapping, while mm_d is
not bootstrapped. The paths were found one after the other by reading the ac solution of every
node in the core, and by cancelling one coupling at a time in a copy of the bench (a negative
capacitor across the extracted coupling, or 1 uF from pbias to avdd).

| Path | Mechanism |
|---|---|
| Injector | its idle plate sat on inj_lo at 0.05 avdd, 75 fF onto mm |
| Current sources | pbias followed avdd to 98.8 percent, so the followers' current moved with avdd. The Cgd of XMsrc and XMsrcd to sub and sf_d, the Metal5 plates of the filter capacitor over the substrate, and pbias's wiring to the substrate each took part |
| vb_in | at 0.32 avdd it moved the pseudo-resistors' middle nodes prm and prd by about 150 mV a volt, and these reached mm and mm_d through the devices and wires |
| Wiring | avdd, bd, ib_fe and inj_n crossed the tracks of mm, mm_d and guard. In band, 0.1 fF from avdd to mm moves the output by about 1 mV a volt |

The extracted core (`make merged`) keeps about 5 fF from each 5 pF MIM plate to the substrate even
over a well on avdd, and about 14 fF from the gate straps and drops of pbias. With 10 pF of MIM
on pbias that left pbias 0.1 percent off avdd.

## Fix

Each step was run with `signoff sim signoff/micpreamp.toml supply --corner C --samples 0` after
`make merged`. The figure is rejection_db, the worse of 217 Hz and 1 kHz.

| Step | typical | slow_cold | fast_hot |
|---|---|---|---|
| Before (c4495b9 with this bench) | -20.1 dB | | |
| Injector parked on vss, inj_hi moved to 0.40 avdd so the step stays 0.40 avdd | -24.3 dB | -24.8 dB | -23.4 dB |
| Cascodes XMcas and XMcasd on the follower sources, gates on bd | -27.0 dB | -27.1 dB | -26.6 dB |
| Well on avdd under the MIM plates of pbias | -28.7 dB | -28.5 dB | -28.7 dB |
| vb_in filtered in the core (pseudo-resistor pair, 2 pF, bypassed while preset is high) | -39.7 dB | -39.0 dB | -39.2 dB |
| Layout split into a quiet half (mm, mm_d, guard) and a busy half that follows avdd, over a well on avdd, with its ports on the right | -52.8 dB | -50.6 dB | -51.0 dB |
| 20 pF of MIM on pbias in four plates | -50.3 dB | -49.9 dB | -48.5 dB |
| The same plates turned over, top plate on pbias | -48.3 dB | -48.3 dB | -46.4 dB |
| Two gate capacitors of 160/20 um on pbias in place of the MIM plates | -56.7 dB | -54.3 dB | -55.9 dB |
| Gate capacitors of 288/20 um in 36 um fingers | -60.6 dB | -57.9 dB | -59.8 dB |
| vb_in filter pair widened from 0.3/10 um to 2/1 um | -60.8 dB | -58.1 dB | -59.8 dB |

More MIM did not help, because each plate brings its own coupling to the substrate. The gate
capacitors are inverted PMOS devices in a well on avdd, so their gate charge faces avdd alone and
they give about twice the capacitance of a MIM plate for their area. The wide vb_in filter pair
holds vbf within 35 mV of vb_in at typical and 1 mV at fast_hot in the operating point. At
slow_cold it conducts less than rshunt and vbf sits 0.27 V low, against 0.46 V with the sensing
pair's size. The calibration bench charges vbf through the preset switch, so it is not affected.

## Result

At the last step the output moves 0.91 mV a volt at typical, 1.03 mV at fast_hot and 1.25 mV at
slow_cold. sub and sf_d track within 0.061, 0.069 and 0.083 mV a volt, inside the followers'
0.09 mV. With pbias held to avdd by 1 uF in a copy of the bench, the output falls to 0.11 to
0.23 mV a volt, so pbias's remaining 0.3 to 0.5 mV a volt is most of what is left. The ten
mismatch samples at typical give -67.7 to -57.5 dB (`signoff sim signoff/micpreamp.toml supply
--corner typical --samples 10`), a spread of 0.34 mV a volt (sigma) about the systematic part,
which holds the vcm path and the pseudo-resistors' mismatch. vcm was left unfiltered.

Headroom at slow_cold in the supply bench: degeneration 0.75 V, XMsrc 0.40 V, XMcas 0.21 V (weak
inversion), follower VSG 0.69 V.

The drawn core grew from 544 by 252 um to 786 by 262 um, because the busy half starts where the
quiet half of the wider row ends, and the gate capacitors are wide.

## State

Met at every corner and over the mismatch samples at typical. At fast_hot most mismatch samples
find no operating point with preset and autozero open, in the old core as well (see the note on
the small-signal operating point at fast_hot), so the mismatch row runs at typical.
