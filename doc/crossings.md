# Crossings of the operating ranges

The three main corners pair slow transistors with a cold, low supply and worst-case passives, and
fast transistors with a hot, high supply and best-case passives. A block can also fail where the
ranges cross the other way, for example fast transistors at the lowest supply, or fast
transistors with high-resistance, high-capacitance passives. Before the corners count as closed,
each block's shortest testbench is run once, outside CI, at five such crossings of the
specification's ranges (avdd 3.0 to 3.6 V, dvdd 1.08 to 1.32 V, 0 to 70 C) and the PDK's corners
(MOS tt, ss and ff, res and cap typ, wcs and bcs).

The crossings are corners of their own in `signoff/crossings/micpreamp.toml`. That configuration
includes `signoff/micpreamp.toml`, so every row is judged against the same locked limits by the
same testbench as in CI. It sits below `signoff/` because `make test` runs `signoff run` on each
configuration directly in `signoff/`, and the crossings must stay out of CI. The passive crossings
take the temperature and supplies of the main corner of their transistors (ss at 0 C and 3.0 V, ff
at 70 C and 3.6 V), where headroom and the pseudo-resistors are worst. The slow, cold crossing at
3.6 V holds dvdd at 1.08 V, because the widest ratio between the supplies is the hardest case for
the level shifters. No block uses an HBT, so the hbt corner follows the passives and has no effect.

| Block | Testbench | Conditions |
|---|---|---|
| fe_core | boost, pseudo_r | |
| pga | array, response, stability | code 0 and 31 (array steps every code) |
| bias and the whole path | path | cpar 1.0 |
| comparator, ladder and shifters | calibration | cpar 1.0, no sound, no mismatch samples |
| power-up of the whole front end | calibration_dvdd_first, calibration_pol_ramp | as calibration, at typical and one crossing each (see below) |

Note that `--corner` replaces the corners of every row. A row that the specification sets at the
typical corner alone (boost, supply current, the first path transient) is therefore judged at each
crossing as well.

## Power-up variants

The calibration testbench powers up in the order that the SoC must keep: avdd, then dvdd, then the
release of rst_n, with the polarisation settled from t = 0. Two variants depart from it. Each is a
bench parameter whose default of 0 selects the normal power-up through `.if`, so with the defaults
ngspice drops the variant's lines and a CI run simulates the same netlist as before. The crossings
run each variant at the typical corner and at one crossing.

| Case | Parameter | Value | Power-up |
|---|---|---|---|
| calibration_dvdd_first | avdd_delay | 110u | dvdd ramps from 10 to 60 us and rst_n rises at 110 us. avdd then takes its normal 100 us ramp, delayed by avdd_delay, from 120 to 220 us. |
| calibration_pol_ramp | pol_ramp | 6m | The polarisation source of the bench sensor ramps from 0 V at 10 us to 10 V at 6.01 ms and reaches bp through 1 GOhm into 100 pF. |

In the dvdd-first case the logic leaves reset before avdd starts. Its preset of 128 cycles ends at
238 us, 18 us after avdd reaches its final value, and the search follows at once. This case runs at
ss_cold_high_avdd, because the shifters must follow inputs that are already driven while avdd rises
under them, the widest ratio of avdd to dvdd is their hardest case, and slow, cold transistors with
high-resistance passives settle the analog part slowest in the 18 us that it has.

The ramp of 6 ms is the settling time of the bias loop described in "A 50 uW biasing feedback loop
with 6 ms settling time for a MEMS microphone with digital output" (ISSCC 2012). bp follows the
source with the time constant of 100 ms of the sensor's 1 GOhm and 100 pF, so it still rises at
about 9 V/s when the search ends and at about 26 V/s in the tone window (1.1 to 2.1 ms). Because bp
is in series with V_M, its rise reaches the output with the gain of the signal and adds to the tone
on which the gain is measured. This case runs at ss_hot_low_supply, because the drift of bp does not
depend on the corner, while the injected step that it is compared with and the output swing that it uses up
both scale with avdd and are smallest at 3.0 V, where this crossing pairs slow transistors with
high-resistance passives.

## Running the crossings

Run every case and rewrite the results below:

```
make crossings
```

Each case is one `signoff sim` call, one testbench at one corner on one core:

```
signoff sim signoff/crossings/micpreamp.toml BENCH --corner CORNER -j 1 --out build/crossings/CORNER/CASE
```

with the conditions of the tables above (`--at code=0,31` for stability and response, `--at
cpar=1.0` for path, `--at cpar=1.0 --at sound=0 --samples 0` for calibration). The power-up
variants run the calibration testbench with these conditions and `--at avdd_delay=110u` or `--at
pol_ramp=6m`. The cases run one at a time, and `make -j3 crossings` runs three at once. A case
runs again only when a circuit, a testbench, a configuration, the layout script or the calibration
logic changes, so you can rerun the target after a change at the cost of the cases that it
touches. Remove `build/crossings` to run every case again, for example to count intermittent stops.

A case that judges no row, leaves a row without a value, or starts from an operating point that
fell back to a transient one is reported as stopped, with the first error line of each run log. A
missed row is reported with the figures that its run printed. The summary exits with an error when a case stopped, was not run, or missed a binding row.
Stretch rows are printed and gate nothing.

## Results

<!-- begin generated results -->
Generated by `python3 scripts/crossings.py summary` from the runs in build/crossings,
which `make crossings` made with the `signoff sim` commands given above.

The runs were made on commit b58a72d. Its circuits, layout script and calibration logic were last changed in commit b58a72d, and its testbenches in commit b58a72d. The runs took 38 minutes of simulation in all.

### Corners

| Corner | MOS | avdd (V) | dvdd (V) | Temperature (C) | res | cap |
|---|---|---|---|---|---|---|
| typical | tt | 3.3 | 1.2 | 27 | typ | typ |
| ss_cold_high_avdd | ss | 3.6 | 1.08 | 0 | wcs | wcs |
| ss_hot_low_supply | ss | 3.0 | 1.08 | 70 | wcs | wcs |
| ff_hot_low_supply | ff | 3.0 | 1.08 | 70 | bcs | bcs |
| ss_cold_passives_bcs | ss | 3.0 | 1.08 | 0 | bcs | bcs |
| ff_hot_passives_wcs | ff | 3.6 | 1.32 | 70 | wcs | wcs |

### Rows

| Case | Corner | Row | Figure | Limit | Where worst | Met or missed |
|---|---|---|---|---|---|---|
| calibration | ss_cold_high_avdd | gain_calibrated | -0.11249 dB | at least -0.5, at most 0.5 | cpar=1.0 sound=0.0 | met |
| calibration | ss_cold_high_avdd | supply_current | 165.48 uA | at most 180 | cpar=1.0 sound=0.0 | met |
| calibration | ss_hot_low_supply | gain_calibrated | -0.11993 dB | at least -0.5, at most 0.5 | cpar=1.0 sound=0.0 | met |
| calibration | ss_hot_low_supply | supply_current | 162.14 uA | at most 180 | cpar=1.0 sound=0.0 | met |
| calibration | ff_hot_low_supply | gain_calibrated | -0.045609 dB | at least -0.5, at most 0.5 | cpar=1.0 sound=0.0 | met |
| calibration | ff_hot_low_supply | supply_current | 165.15 uA | at most 180 | cpar=1.0 sound=0.0 | met |
| calibration | ss_cold_passives_bcs | gain_calibrated | -0.23683 dB | at least -0.5, at most 0.5 | cpar=1.0 sound=0.0 | met |
| calibration | ss_cold_passives_bcs | supply_current | 164.17 uA | at most 180 | cpar=1.0 sound=0.0 | met |
| calibration | ff_hot_passives_wcs | gain_calibrated | -0.17252 dB | at least -0.5, at most 0.5 | cpar=1.0 sound=0.0 | met |
| calibration | ff_hot_passives_wcs | supply_current | 166.17 uA | at most 180 | cpar=1.0 sound=0.0 | met |
| path | ss_cold_high_avdd | path_typical | 111.12 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ss_cold_high_avdd | path_corners | 111.12 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ss_cold_high_avdd | gain_error_before_trim | 1.7434 dB | no limit | cpar=1.0 | measured on the schematic (stretch) |
| path | ss_hot_low_supply | path_typical | 111.01 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ss_hot_low_supply | path_corners | 111.01 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ss_hot_low_supply | gain_error_before_trim | 1.7354 dB | no limit | cpar=1.0 | measured on the schematic (stretch) |
| path | ff_hot_low_supply | path_typical | 110.91 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ff_hot_low_supply | path_corners | 110.91 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ff_hot_low_supply | gain_error_before_trim | -0.015446 dB | no limit | cpar=1.0 | measured on the schematic (stretch) |
| path | ss_cold_passives_bcs | path_typical | 111.56 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ss_cold_passives_bcs | path_corners | 111.56 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ss_cold_passives_bcs | gain_error_before_trim | 0.034853 dB | no limit | cpar=1.0 | measured on the schematic (stretch) |
| path | ff_hot_passives_wcs | path_typical | 110.49 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ff_hot_passives_wcs | path_corners | 110.49 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ff_hot_passives_wcs | gain_error_before_trim | 1.6946 dB | no limit | cpar=1.0 | measured on the schematic (stretch) |
| stability | ss_cold_high_avdd | phase_margin | 89.308 deg | at least 60 | code=31.0 | met |
| stability | ss_cold_high_avdd | cmfb_phase_margin | 63.289 deg | at least 45 | code=0.0 | met |
| stability | ss_cold_high_avdd | autozero_phase_margin | 90.063 deg | at least 45 | code=0.0 | met |
| stability | ss_hot_low_supply | phase_margin | 89.447 deg | at least 60 | code=0.0 | met |
| stability | ss_hot_low_supply | cmfb_phase_margin | 66.87 deg | at least 45 | code=0.0 | met |
| stability | ss_hot_low_supply | autozero_phase_margin | 90.273 deg | at least 45 | code=0.0 | met |
| stability | ff_hot_low_supply | phase_margin | 89.121 deg | at least 60 | code=31.0 | met |
| stability | ff_hot_low_supply | cmfb_phase_margin | 63.74 deg | at least 45 | code=0.0 | met |
| stability | ff_hot_low_supply | autozero_phase_margin | 88.437 deg | at least 45 | code=0.0 | met |
| stability | ss_cold_passives_bcs | phase_margin | 88.504 deg | at least 60 | code=31.0 | met |
| stability | ss_cold_passives_bcs | cmfb_phase_margin | 62.239 deg | at least 45 | code=0.0 | met |
| stability | ss_cold_passives_bcs | autozero_phase_margin | 87.293 deg | at least 45 | code=0.0 | met |
| stability | ff_hot_passives_wcs | phase_margin | 89.759 deg | at least 60 | code=0.0 | met |
| stability | ff_hot_passives_wcs | cmfb_phase_margin | 64.806 deg | at least 45 | code=0.0 | met |
| stability | ff_hot_passives_wcs | autozero_phase_margin | 90.369 deg | at least 45 | code=0.0 | met |
| response | ss_cold_high_avdd | low_corner | 0.12207 Hz | at most 25 | code=0.0 | met |
| response | ss_hot_low_supply | low_corner | 0.19437 Hz | at most 25 | code=0.0 | met |
| response | ff_hot_low_supply | low_corner | 1.2204 Hz | at most 25 | code=0.0 | met |
| response | ss_cold_passives_bcs | low_corner | 0.12277 Hz | at most 25 | code=0.0 | met |
| response | ff_hot_passives_wcs | low_corner | 1.0132 Hz | at most 25 | code=0.0 | met |
| array | ss_cold_high_avdd | trim_range_up | 5.4971 dB | at least 3 |  | met |
| array | ss_cold_high_avdd | trim_range_down | 3.1648 dB | at least 3 |  | met |
| array | ss_cold_high_avdd | trim_step | 0.46639 dB | at most 0.5 |  | met |
| array | ss_hot_low_supply | trim_range_up | 5.5017 dB | at least 3 |  | met |
| array | ss_hot_low_supply | trim_range_down | 3.1666 dB | at least 3 |  | met |
| array | ss_hot_low_supply | trim_step | 0.46709 dB | at most 0.5 |  | met |
| array | ff_hot_low_supply | trim_range_up | 5.4965 dB | at least 3 |  | met |
| array | ff_hot_low_supply | trim_range_down | 3.165 dB | at least 3 |  | met |
| array | ff_hot_low_supply | trim_step | 0.46656 dB | at most 0.5 |  | met |
| array | ss_cold_passives_bcs | trim_range_up | 5.4956 dB | at least 3 |  | met |
| array | ss_cold_passives_bcs | trim_range_down | 3.1645 dB | at least 3 |  | met |
| array | ss_cold_passives_bcs | trim_step | 0.46641 dB | at most 0.5 |  | met |
| array | ff_hot_passives_wcs | trim_range_up | 5.502 dB | at least 3 |  | met |
| array | ff_hot_passives_wcs | trim_range_down | 3.1667 dB | at least 3 |  | met |
| array | ff_hot_passives_wcs | trim_step | 0.46719 dB | at most 0.5 |  | met |
| pseudo_r | ss_cold_high_avdd | pseudo_resistance | 43949 GOhm | at least 50 |  | met |
| pseudo_r | ss_cold_high_avdd | feedback_leakage | 0.075586 pA | at most 50 |  | met |
| pseudo_r | ss_cold_high_avdd | feedback_resistance | 26520 GOhm | at least 300 |  | met |
| pseudo_r | ss_hot_low_supply | pseudo_resistance | 7900 GOhm | at least 50 |  | met |
| pseudo_r | ss_hot_low_supply | feedback_leakage | 0.26871 pA | at most 50 |  | met |
| pseudo_r | ss_hot_low_supply | feedback_resistance | 4077.3 GOhm | at least 300 |  | met |
| pseudo_r | ff_hot_low_supply | pseudo_resistance | 1714 GOhm | at least 50 |  | met |
| pseudo_r | ff_hot_low_supply | feedback_leakage | 1.7366 pA | at most 50 |  | met |
| pseudo_r | ff_hot_low_supply | feedback_resistance | 515.69 GOhm | at least 300 |  | met |
| pseudo_r | ss_cold_passives_bcs | pseudo_resistance | 48358 GOhm | at least 50 |  | met |
| pseudo_r | ss_cold_passives_bcs | feedback_leakage | 0.063802 pA | at most 50 |  | met |
| pseudo_r | ss_cold_passives_bcs | feedback_resistance | 30382 GOhm | at least 300 |  | met |
| pseudo_r | ff_hot_passives_wcs | pseudo_resistance | 1706.8 GOhm | at least 50 |  | met |
| pseudo_r | ff_hot_passives_wcs | feedback_leakage | 1.7477 pA | at most 50 |  | met |
| pseudo_r | ff_hot_passives_wcs | feedback_resistance | 513.99 GOhm | at least 300 |  | met |
| boost | ss_cold_high_avdd | boost | 12.021 dB | at least 10 |  | met |
| boost | ss_hot_low_supply | boost | 12.016 dB | at least 10 |  | met |
| boost | ff_hot_low_supply | boost | 12.055 dB | at least 10 |  | met |
| boost | ss_cold_passives_bcs | boost | 12.091 dB | at least 10 |  | met |
| boost | ff_hot_passives_wcs | boost | 11.986 dB | at least 10 |  | met |
| calibration_dvdd_first | typical | gain_calibrated | -0.074951 dB | at least -0.5, at most 0.5 | avdd_delay=110u cpar=1.0 sound=0.0 | met |
| calibration_dvdd_first | typical | supply_current | 165.14 uA | at most 180 | avdd_delay=110u cpar=1.0 sound=0.0 | met |
| calibration_dvdd_first | ss_cold_high_avdd | gain_calibrated | -0.11249 dB | at least -0.5, at most 0.5 | avdd_delay=110u cpar=1.0 sound=0.0 | met |
| calibration_dvdd_first | ss_cold_high_avdd | supply_current | 165.25 uA | at most 180 | avdd_delay=110u cpar=1.0 sound=0.0 | met |
| calibration_pol_ramp | typical | gain_calibrated | -0.046419 dB | at least -0.5, at most 0.5 | cpar=1.0 pol_ramp=6m sound=0.0 | met |
| calibration_pol_ramp | typical | supply_current | 165.25 uA | at most 180 | cpar=1.0 pol_ramp=6m sound=0.0 | met |
| calibration_pol_ramp | ss_hot_low_supply | gain_calibrated | -0.090274 dB | at least -0.5, at most 0.5 | cpar=1.0 pol_ramp=6m sound=0.0 | met |
| calibration_pol_ramp | ss_hot_low_supply | supply_current | 162.13 uA | at most 180 | cpar=1.0 pol_ramp=6m sound=0.0 | met |

### Stops and misses

Every run finished and met its rows.
<!-- end generated results -->

## Causes of the earlier stops and misses

Every case ran once, so a case that finished here can still stop in another run. In the runs on
commit 4811df8 the response and boost testbenches stopped at ss_hot_low_supply, and the
polarisation-ramp case missed gain_calibrated by +4.79 dB at typical and +4.73 dB at
ss_hot_low_supply. Both are mended in the runs above.

The stops came from the guard node of the bench sensor. With preset open, the guard's only DC path
is its pseudo-resistor pair to sub, with a conductance near 1e-13 S, while the bench fixture joined
the sensor to mic_guard and mic_sub through 1 mOhm. The 1e3 S of that link swamped the pair's
conductance in double precision, so the operating point failed, or converged with the guard at a
level set by rounding at the corners where it finished. The fixture now joins them through
1 kOhm of noiseless wiring. The operating-point note of the design failures ("Operating point of
the whole front end", section Guard behind the sensor link) gives the reduced decks.

The polarisation-ramp case read the rise of bp in the tone window as gain, while the search found
the codes of the runs without the ramp. With pol_ramp set, the testbench now fits an offset, a
slope, a curvature and the 1 kHz sine over the tone window and takes the sine as the tone (the note
on the tone read under a rising polarisation). The search ends at code 20 at typical and 24 at
ss_hot_low_supply, as the runs without the ramp do there.

Both dvdd-first runs finished and met their rows. cal_done rose at 397.5 us, 288 cycles after the
release of rst_n at 110 us, so the search started 18 us after avdd reached its final value. The
search found code 20 at typical and code 24 at ss_cold_high_avdd, the codes of the normal
calibration there.

## Cases that are not run here

The calibration testbench runs in silence at nominal parasitics. The case with 10 Pa present
during the search (with its offset row), the mismatch samples and the parasitics of 0.7 and 1.3
are left to the main corners. The noise and distortion testbenches are not the shortest of their
blocks and are not run at the crossings. The power-up variants are not run at the other four
crossings, and the calibration in the normal order is not run at the typical corner here, because
CI runs it there.
