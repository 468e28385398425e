# Model: settle fit deck stopping at the end of the mode

## What was seen

The first settle fit deck held both ends of each PGA feedback network and left the OTA's outputs on their loads alone. It ran the timer 2.5 s on transistors and then read the elements in operating points with vc held, all in one ngspice run.

- At slow_cold without mismatch the transient stopped as run_h fell ('Timestep too small; time = 1.09191', trouble with node iref). In mismatch sample 1 at typical it stopped the same way at 0.957 s. At typical without mismatch it passed, with run_h falling 1.056 s after cal_done.
- With the largest step cut from 20 ms to 1 ms, sample 1 at typical passed (run_h fell at 0.961 s), and slow_cold still stopped at 1.115 s.
- A DC sweep of the held vc, which was tried in place of the run past the end, failed its operating point at slow_cold ('source stepping failed') when it followed the transient in the same run. The same operating point, with done_h high and vc held at 2.5 V, converged in a fresh run.

- With the OTA tied as below, slow_cold and sample 1 at typical ran through the end, but mismatch sample 2 at typical (`signoff sim signoff/micpreamp.toml settle --corner typical --samples 2`) still stopped as run_h fell ('Timestep too small; time = 1.274', trouble with node ib_fe), with a largest step of 10 ms and of 1 ms alike. Within the last 10 ms step run_l rose from 0.23 V to 1.48 V, and settle_n fell from 0.176 V to 0.124 V with it.

## Cause

With the outputs held by the bench and the OTA's drive outputs left open, both drive outputs sat at the rail (2.867 V with avdd at 3.0 V at slow_cold). The OTA and its CMFB were out of their working region, and the edge of run_h, which steps the switches' gate charge onto the held nodes, was not solved from that state. With the OTA's outputs tied to the held outputs, the transient at slow_cold ran through the fall of run_h at 1.110 s with a 10 ms largest step. Why the operating point after the transient failed where a fresh one converged was not found, and neither was the cause of the stop in sample 2. The drop of settle_n when run_l rises shows that the hold switches couple the sections' gates onto the sinks' common gate, which only the timer's picoamperes hold.

## Fix

The OTA's drive outputs are tied to the held outputs, as the top level ties them. The timer run and the readings are two decks of the same circuit (`benches/model_settle_run.spice` and `benches/model_settle_points.spice`), so that each reading's operating point starts fresh and a mismatch sample draws the same devices in both.

## State

Worked around in the bench. The timer run stops when det has fallen to 0.6 avdd, about 15 ms before run_h falls (1.050 s against 1.068 s after cal_done at typical), and that time is taken as the end of the mode. The reading past the end holds vc 50 mV beyond its level there. The stop of the transient at the edge of run_h in sample 2 is open in the circuit.
