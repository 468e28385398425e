# Offset after sound, attempt 1: settle mode with six sections

A settle mode with a 1/t timer (t1 about 19 ms) and elements of six sections across the PGA's feedback networks and one section on each sensing node, armed by cal_done (commit 7a18219). `make settle-check SETTLE_PHASE=0` on that commit read the mean output from 30 to 35 ms after cal_done: -20.5 and -33.6 mV at typical and -1.5 and -86.3 mV at slow_cold for +10 and -10 Pa, against 50 mV. The slow_cold -10 Pa case misses. Details are in the failure note on the settle mode.
