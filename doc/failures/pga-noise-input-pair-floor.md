# PGA: input pair limits the noise at about 2 uVrms

## What was seen

After the sinks were degenerated (see pga-noise-sink-flicker.md), the .noise run at code 16 with noiseless source resistors gave 2.02 uVrms A-weighted at typical, 1.87 uVrms at slow_cold and 2.31 uVrms at fast_hot, referred to the differential PGA input (noise.sp from noise_tmpl.sp and noise.py in the pga2 run folder). The budget is about 0.8 uVrms at the OTA input.

## Cause

The two input devices now carry most of the noise power. At typical each gives 1.28 uV, split into 0.95 uV of flicker noise, 0.72 uV of channel noise and 0.45 uV of induced gate noise. The top sources add 0.40 uV each and the sink resistors 0.32 uV each.

The channel noise alone sets a floor. At 40 uA the pair runs at gm/ID 23, which is close to weak inversion, and its two devices give 1.0 uV at typical before any flicker noise is counted. Because the noise power falls only as 1/ID, reaching 0.8 uV would need more than the whole 60 uA budget in the pair. A longer or wider pair lowers the flicker noise, but its gate capacitance adds to Cin at the virtual ground and raises the noise gain. Sweeping 300 to 1600 um of width and 0.7 to 3 um of length gave 2.08 to 2.72 uV with the earlier 2 um common-mode units, and the chosen 1200 um by 1 um lies at the minimum.

## Fix

Not fixed within the 60 uA budget. At typical the noise power of 4.1 uV^2 splits into 1.8 uV^2 of input-pair flicker noise, 1.4 uV^2 of input-pair channel and induced gate noise, and 0.8 uV^2 from the other devices. These are the remaining options:

- Chop the input pair, which removes its flicker share at the cost of clocked switches at the virtual grounds.
- Raise the pair current, which lowers only the channel share, as 1/ID.
- Use a complementary input pair that shares one bias current, which doubles gm for the same current but needs a new output stage and more headroom.

Even with chopping and twice the current, the estimate from these shares is about 1.2 uV, so the 0.8 uV budget needs a change of architecture or of the OTA's share in the noise budget.
