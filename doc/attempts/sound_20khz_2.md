# 20 kHz tone, attempt 2: majority of nine short trials

Each bit decided by a majority of 9 trials of 11 cycles: -0.49 to +0.18 dB at 20 kHz, but -1.12 to +1.17 dB at 21 kHz, and 335 cycles longer (`make sound-sweep`).
