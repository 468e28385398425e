# 20 kHz tone, attempt 3: mean of four searches

The code taken as the mean of 4 searches with 16-cycle trials: -0.27 to +0.91 dB at 20 kHz over 72 phases on the model at typical (`make sound-sweep`).
