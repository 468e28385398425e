# SNR below 60 dBA at fast_hot

## What is seen

The noise bench gives 60.1 dBA at typical, 60.4 dBA at slow_cold and 59.2 dBA at fast_hot, against
the limit of 60 dBA at every corner (`signoff run signoff/micpreamp.toml`). At typical the active
follower group (follower, current source and degeneration) gives 6.1 uV of the 7.0 uV total
referred to V_M, the dummy side 2.1 uV and the PGA 2.7 uV.

## Cause

The follower's input-referred noise is mostly flicker noise, and bootstrapping multiplies it by
(C_M + Cp,in + C0 + Cp2)/C_M, about 5.4, exactly as it multiplies the signal at the sensing node.
A larger follower lowers its own flicker noise but adds Cp,in, which lowers the front-end gain and
raises the same factor.

## Attempts

Each figure is the SNR of the noise bench at typical (`signoff sim signoff/micpreamp.toml noise
--corner typical`), except where a corner is named.

| Attempt | Result |
|---|---|
| Filter the follower's source bias (the mirror noise was boosted with the signal) | 47.6 to 58.7 dBA |
| Lower the PGA's noise with degenerated folding sinks and a larger input pair | PGA share 6.5 to 2.7 uV, 58.7 to 58.8 dBA |
| Resize the follower: 940/2, 1880/2, 470/2, 470/4, 470/1, 470/0.5, 940/1, 1880/1 and 1400/1 um | 58.7, 57.5, 58.8, 56.5, 59.1, 57.4, 60.0, 59.8 and 60.1 dBA; 1000/1 um is kept, 60.1 dBA at typical and 59.2 dBA at fast_hot |

The row stays in `signoff/pending`. A drain-bootstrapped follower, which removes the gate-drain
capacitance from Cp,in and so allows a larger device, is the next candidate.
