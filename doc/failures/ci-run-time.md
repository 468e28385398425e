# Run time of CI

## What was seen

With fe_core simulated merged, `.ci/run` on a clean clone took 1205 to 1432 s on the 8-core design
machine (1385 s on commit b3cbb96), above the budget of 15 minutes before the model and the
logic's benches are added.

## Cause

signoff runs the front end's benches eight at a time, in the order of the rows, so the run time is
the CPU time of all runs over eight, plus the runs that start last. In the run of b3cbb96 the front
end's rows took 1124 s and its planted fault 193 s, and fe_core's configuration ran afterwards on
an otherwise idle machine. Of about 9000 CPU seconds, the 24 calibration runs took 5640, the THD
bench 830, the array bench 820 and the stability bench 570.

- A step history of the nominal calibration run at typical showed 13921 time points, 7170 of them
  in the 160 us of the search. The breakpoints that the bench put on every rising clock edge from
  the release of reset on restart the step at 0.1 ns, so every edge cost about 27 points, also on
  the 128 edges of the preset and the 130 edges of the search at which no output of the logic
  changes.
- Every operating point of the array, stability, noise, response and boost benches spent the 1000
  direct Newton iterations of the options before dynamic gmin stepping found it. The array bench
  takes 33 operating points a corner, and the planted fault reruns it at three corners.
- The trial bench stepped at most 10 ns over 50 us, and the THD bench ran two transients of 4 ms.

## Fix

| Change | Effect, measured on copies of the typical decks | Figures |
|---|---|---|
| Breakpoints only on the edges at which an output of the logic changes (failure note on calibration runs that stop) | 135 s to 99.5 s a run | code 19 and -0.0761 dB unchanged |
| Gmin stepping first in the array, stability, noise, response, boost and THD benches (failure note on the operating point of the whole front end) | noise 30 s to 8 s, response 17 s to 6 s, stability 38 s to 20 s | equal to the fifth digit |
| Trial bench stepped at most 50 ns | 56 s to 21 s | settling error 0.2020 to 0.2033 percent |
| THD bench over 3 ms | 93 s to 71 s, together with gmin stepping | thd_db -76.76 and -76.75 dB at 4 and 3 ms |
| fe_core's configuration beside the front end's (`make test`) | its 75 s overlap the front end's run | none |

Two more changes gave new stops in the clean-clone run of commit fb4daf9 and were undone: a
calibration step of at most 1 us (slow_cold, cpar 1.0 stopped during the avdd ramp) and gmin
stepping first in the path bench (slow_cold, cpar 1.3 stopped when autozero opens).

The breakpoints were counted again with `make edge-stops` on the kept lever: 0 of 35 runs stop at
a logic edge, as before.

On commit b9e9f7b, `.ci/run` on a clean clone with an empty HOME took 841 s on the otherwise idle
8-core machine. The front end's rows took 738 s and its planted fault 75 s. fe_core's
configuration ran beside them at a lower priority and ended within that time. Run at the same
priority, it had slowed the front end's first runs and its own DRC (915 s in all, on commit
53d292e), and run one after the other it had added about 75 s. The CPU time of the front end's
runs fell from about 9000 s to about 5470 s, of which the calibration runs take 3810.
