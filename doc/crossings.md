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

The runs were made on commit 406f96e. Its circuits, layout script and calibration logic were last changed in commit e79ab79, and its testbenches in commit 4811df8. The runs took 28 minutes of simulation in all. The working tree held uncommitted changes in `benches/boost.spice`, `benches/calibration.spice`, `benches/response.spice`.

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
| calibration | ss_cold_high_avdd | gain_calibrated | -0.13658 dB | at least -0.5, at most 0.5 | cpar=1.0 sound=0.0 | met |
| calibration | ss_cold_high_avdd | supply_current | 165.48 uA | at most 180 | cpar=1.0 sound=0.0 | met |
| calibration | ss_hot_low_supply | gain_calibrated | -0.13709 dB | at least -0.5, at most 0.5 | cpar=1.0 sound=0.0 | met |
| calibration | ss_hot_low_supply | supply_current | 162.14 uA | at most 180 | cpar=1.0 sound=0.0 | met |
| calibration | ff_hot_low_supply | gain_calibrated | -0.02301 dB | at least -0.5, at most 0.5 | cpar=1.0 sound=0.0 | met |
| calibration | ff_hot_low_supply | supply_current | 165.15 uA | at most 180 | cpar=1.0 sound=0.0 | met |
| calibration | ss_cold_passives_bcs | gain_calibrated | -0.20752 dB | at least -0.5, at most 0.5 | cpar=1.0 sound=0.0 | met |
| calibration | ss_cold_passives_bcs | supply_current | 164.17 uA | at most 180 | cpar=1.0 sound=0.0 | met |
| calibration | ff_hot_passives_wcs | gain_calibrated | -0.19843 dB | at least -0.5, at most 0.5 | cpar=1.0 sound=0.0 | met |
| calibration | ff_hot_passives_wcs | supply_current | 166.17 uA | at most 180 | cpar=1.0 sound=0.0 | met |
| path | ss_cold_high_avdd | path_typical | 108.54 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ss_cold_high_avdd | path_corners | 108.54 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ss_cold_high_avdd | gain_error_before_trim | 1.5394 dB | no limit | cpar=1.0 | measured on the schematic (stretch) |
| path | ss_hot_low_supply | path_typical | 108.41 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ss_hot_low_supply | path_corners | 108.41 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ss_hot_low_supply | gain_error_before_trim | 1.5289 dB | no limit | cpar=1.0 | measured on the schematic (stretch) |
| path | ff_hot_low_supply | path_typical | 108.14 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ff_hot_low_supply | path_corners | 108.14 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ff_hot_low_supply | gain_error_before_trim | -0.23535 dB | no limit | cpar=1.0 | measured on the schematic (stretch) |
| path | ss_cold_passives_bcs | path_typical | 108.85 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ss_cold_passives_bcs | path_corners | 108.85 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ss_cold_passives_bcs | gain_error_before_trim | -0.17864 dB | no limit | cpar=1.0 | measured on the schematic (stretch) |
| path | ff_hot_passives_wcs | path_typical | 107.78 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ff_hot_passives_wcs | path_corners | 107.78 mVp | at least 70.8, at most 141.3 | cpar=1.0 | met |
| path | ff_hot_passives_wcs | gain_error_before_trim | 1.4787 dB | no limit | cpar=1.0 | measured on the schematic (stretch) |
| stability | ss_cold_high_avdd | phase_margin | 89.246 deg | at least 60 | code=31.0 | met |
| stability | ss_cold_high_avdd | cmfb_phase_margin | 63.286 deg | at least 45 | code=0.0 | met |
| stability | ss_cold_high_avdd | autozero_phase_margin | 90.16 deg | at least 45 | code=0.0 | met |
| stability | ss_hot_low_supply | phase_margin | 89.424 deg | at least 60 | code=0.0 | met |
| stability | ss_hot_low_supply | cmfb_phase_margin | 66.867 deg | at least 45 | code=0.0 | met |
| stability | ss_hot_low_supply | autozero_phase_margin | 90.534 deg | at least 45 | code=0.0 | met |
| stability | ff_hot_low_supply | phase_margin | 89.093 deg | at least 60 | code=31.0 | met |
| stability | ff_hot_low_supply | cmfb_phase_margin | 63.737 deg | at least 45 | code=0.0 | met |
| stability | ff_hot_low_supply | autozero_phase_margin | 88.672 deg | at least 45 | code=0.0 | met |
| stability | ss_cold_passives_bcs | phase_margin | 88.459 deg | at least 60 | code=31.0 | met |
| stability | ss_cold_passives_bcs | cmfb_phase_margin | 62.236 deg | at least 45 | code=0.0 | met |
| stability | ss_cold_passives_bcs | autozero_phase_margin | 87.467 deg | at least 45 | code=0.0 | met |
| stability | ff_hot_passives_wcs | phase_margin | 89.737 deg | at least 60 | code=0.0 | met |
| stability | ff_hot_passives_wcs | cmfb_phase_margin | 64.803 deg | at least 45 | code=0.0 | met |
| stability | ff_hot_passives_wcs | autozero_phase_margin | 90.521 deg | at least 45 | code=0.0 | met |
| response | ss_cold_high_avdd | low_corner | 0.11948 Hz | at most 25 | code=0.0 | met |
| response | ss_hot_low_supply | low_corner | 0.19219 Hz | at most 25 | code=0.0 | met |
| response | ff_hot_low_supply | low_corner | 1.2189 Hz | at most 25 | code=0.0 | met |
| response | ss_cold_passives_bcs | low_corner | 0.12017 Hz | at most 25 | code=31.0 | met |
| response | ff_hot_passives_wcs | low_corner | 1.0108 Hz | at most 25 | code=0.0 | met |
| array | ss_cold_high_avdd | trim_range_up | 5.4973 dB | at least 3 |  | met |
| array | ss_cold_high_avdd | trim_range_down | 3.1648 dB | at least 3 |  | met |
| array | ss_cold_high_avdd | trim_step | 0.4665 dB | at most 0.5 |  | met |
| array | ss_hot_low_supply | trim_range_up | 5.5016 dB | at least 3 |  | met |
| array | ss_hot_low_supply | trim_range_down | 3.1667 dB | at least 3 |  | met |
| array | ss_hot_low_supply | trim_step | 0.46697 dB | at most 0.5 |  | met |
| array | ff_hot_low_supply | trim_range_up | 5.4966 dB | at least 3 |  | met |
| array | ff_hot_low_supply | trim_range_down | 3.1649 dB | at least 3 |  | met |
| array | ff_hot_low_supply | trim_step | 0.46653 dB | at most 0.5 |  | met |
| array | ss_cold_passives_bcs | trim_range_up | 5.4955 dB | at least 3 |  | met |
| array | ss_cold_passives_bcs | trim_range_down | 3.1645 dB | at least 3 |  | met |
| array | ss_cold_passives_bcs | trim_step | 0.46652 dB | at most 0.5 |  | met |
| array | ff_hot_passives_wcs | trim_range_up | 5.5021 dB | at least 3 |  | met |
| array | ff_hot_passives_wcs | trim_range_down | 3.1667 dB | at least 3 |  | met |
| array | ff_hot_passives_wcs | trim_step | 0.46717 dB | at most 0.5 |  | met |
| pseudo_r | ss_cold_high_avdd | pseudo_resistance | 42654 GOhm | at least 50 |  | met |
| pseudo_r | ss_cold_high_avdd | feedback_leakage | 0.075573 pA | at most 50 |  | met |
| pseudo_r | ss_cold_high_avdd | feedback_resistance | 23020 GOhm | at least 300 |  | met |
| pseudo_r | ss_hot_low_supply | pseudo_resistance | 7828.8 GOhm | at least 50 |  | met |
| pseudo_r | ss_hot_low_supply | feedback_leakage | 0.26867 pA | at most 50 |  | met |
| pseudo_r | ss_hot_low_supply | feedback_resistance | 4026.5 GOhm | at least 300 |  | met |
| pseudo_r | ff_hot_low_supply | pseudo_resistance | 1714.3 GOhm | at least 50 |  | met |
| pseudo_r | ff_hot_low_supply | feedback_leakage | 1.7366 pA | at most 50 |  | met |
| pseudo_r | ff_hot_low_supply | feedback_resistance | 513.4 GOhm | at least 300 |  | met |
| pseudo_r | ss_cold_passives_bcs | pseudo_resistance | 50126 GOhm | at least 50 |  | met |
| pseudo_r | ss_cold_passives_bcs | feedback_leakage | 0.063791 pA | at most 50 |  | met |
| pseudo_r | ss_cold_passives_bcs | feedback_resistance | 28124 GOhm | at least 300 |  | met |
| pseudo_r | ff_hot_passives_wcs | pseudo_resistance | 1712.7 GOhm | at least 50 |  | met |
| pseudo_r | ff_hot_passives_wcs | feedback_leakage | 1.7477 pA | at most 50 |  | met |
| pseudo_r | ff_hot_passives_wcs | feedback_resistance | 512.43 GOhm | at least 300 |  | met |
| boost | ss_cold_high_avdd | boost | 11.864 dB | at least 10 |  | met |
| boost | ss_hot_low_supply | boost | 11.859 dB | at least 10 |  | met |
| boost | ff_hot_low_supply | boost | 11.889 dB | at least 10 |  | met |
| boost | ss_cold_passives_bcs | boost | 11.932 dB | at least 10 |  | met |
| boost | ff_hot_passives_wcs | boost | 11.822 dB | at least 10 |  | met |
| calibration_dvdd_first | typical | gain_calibrated | -0.076297 dB | at least -0.5, at most 0.5 | avdd_delay=110u cpar=1.0 sound=0.0 | met |
| calibration_dvdd_first | typical | supply_current | 165.14 uA | at most 180 | avdd_delay=110u cpar=1.0 sound=0.0 | met |
| calibration_dvdd_first | ss_cold_high_avdd | gain_calibrated | -0.13473 dB | at least -0.5, at most 0.5 | avdd_delay=110u cpar=1.0 sound=0.0 | met |
| calibration_dvdd_first | ss_cold_high_avdd | supply_current | 165.25 uA | at most 180 | avdd_delay=110u cpar=1.0 sound=0.0 | met |
| calibration_pol_ramp | typical | gain_calibrated | -0.03585 dB | at least -0.5, at most 0.5 | cpar=1.0 pol_ramp=6m sound=0.0 | met |
| calibration_pol_ramp | typical | supply_current | 165.25 uA | at most 180 | cpar=1.0 pol_ramp=6m sound=0.0 | met |
| calibration_pol_ramp | ss_hot_low_supply | gain_calibrated | -0.092997 dB | at least -0.5, at most 0.5 | cpar=1.0 pol_ramp=6m sound=0.0 | met |
| calibration_pol_ramp | ss_hot_low_supply | supply_current | 162.14 uA | at most 180 | cpar=1.0 pol_ramp=6m sound=0.0 | met |

### Stops and misses

Every run finished and met its rows.
<!-- end generated results -->

## Causes of the stops and misses

Every case ran once, so a case that finished here can still stop in another run. The causes below
are read from the run logs that `make -j3 crossings` left in build/crossings, and no circuit was
changed for them.

The response testbench at ss_hot_low_supply stops at both codes in the same way as in the earlier
set of crossings. The first operating point, with preset and autozero asserted, converges. The
operating point of the .ac run, after both are opened with alter, fails in dynamic gmin stepping,
true gmin stepping and source stepping, and the last node voltages are those of the first source
step (avdd at 19 mV), so they do not point at a node. No transient runs, so nothing is switching.
With preset and autozero open, the sensing nodes and the PGA's virtual grounds have only their
pseudo-resistors and rshunt as a path to DC. The array testbench, which stopped at this crossing in
the first set, finishes there because it holds preset. The boost testbench stopped there in the
first set, finished on the circuits of commit 89c37b2, and stops again on commit 4811df8, where it
holds the sensing nodes through 1 TOhm, starts from nodesets and simulates the merged core. Its
operating point with preset and autozero open fails in the same way. A copy of its deck with the
direct Newton iteration restored in place of gmin stepping first failed at the same operating
point, so that start is not the cause. The operating-point note of the design failures
("Operating point of the whole front end", section At the range crossings) records the same stop,
and its cause is still not found.

The polarisation-ramp case misses gain_calibrated at both corners with nearly the same error (+4.78
dB at typical, +4.72 dB at ss_hot_low_supply), but the search is not disturbed. It ends at code 19
at typical, as the dvdd-first case does there, and at code 23 at ss_hot_low_supply, as the normal
calibration does at that crossing. At the end of the search bp rises at about 9 V/s, or about 0.3 mV
at the output during the 3 us between the release of autozero and the strobe, against an output step
near 0.5 V. The miss comes from the tone window. There the output sits +193 mV (typical) and +174 mV
(ss_hot_low_supply) off center, against -3.2 mV and -2.6 mV in the runs without the ramp (dvdd-first
at typical, normal at ss_hot_low_supply). Its minimum falls at 1.30 ms and its maximum at 1.93 ms,
where those runs have them at 1.35 and 1.85 ms. Beyond the swing of the tone, the output rises by
0.149 V and 0.134 V between the two, or 0.23 and 0.21 V/ms. The rise of bp, about 26 mV/ms at 1.6 ms
times the gain of 10 from V_M to the output, predicts 0.26 V/ms. The testbench takes half the
peak-to-peak output over the last millisecond as the tone, so the drift is read as gain. To judge
the calibration with bp still moving, the tone must be measured without its drift (for example by a
fit of the 1 kHz component with a linear trend), which this testbench does not do. In use, the
output drifts in the same way until the polarisation settles.

Both dvdd-first runs finished and met their rows. cal_done rose at 397.5 us, 288 cycles after the
release of rst_n at 110 us, so the search started 18 us after avdd reached its final value. At
ss_cold_high_avdd the search found code 23, the code of the normal calibration there, with gain
errors of -0.150 dB and -0.152 dB.

## Cases that are not run here

The calibration testbench runs in silence at nominal parasitics. The case with 10 Pa present
during the search (with its offset row), the mismatch samples and the parasitics of 0.7 and 1.3
are left to the main corners. The noise and distortion testbenches are not the shortest of their
blocks and are not run at the crossings. The power-up variants are not run at the other four
crossings, and the calibration in the normal order is not run at the typical corner here, because
CI runs it there.
