# 20 kHz tone, attempt 1: majority of three trials

Each bit decided by a majority of 3 trials of 32 cycles: -1.70 to +1.44 dB at 20 kHz over 72 phases on the model at typical (`make sound-sweep`, failure note on calibration with a loud 20 kHz tone).
