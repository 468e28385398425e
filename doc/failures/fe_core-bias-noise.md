# Bias noise boosted with the signal

## What was seen

The first noise run at typical gave 47.6 dBA. The A-weighted shares referred to V_M were 27.4 uV
from the bias mirrors, 6.9 uV from the active follower and 6.5 uV from the PGA
(`signoff sim signoff/micpreamp.toml noise --corner typical`).

## Cause

The active follower's current source shares its gate with the bias mirror, so the mirror's noise
reaches sub as a current. Bootstrapping feeds sub back to mm through Cp2 and C0, which raises that
noise by the same factor of about 5 as the follower's own noise. The dummy side is not
bootstrapped, so the two do not cancel.

## Fix

The source bias is filtered by a TOhm pseudo-resistor and 2 pF of cap_cmim, with an NMOS switch
that bypasses the filter while preset is high so that the sources start within the preset phase.
The same run then gave 58.7 dBA, with 7.2 uV from the follower group. The SNR row is still
missed and stays in `signoff/pending`.
