# MEMS microphone front end

The front end reads a single-ended MEMS capacitive microphone and gives you a differential voltage
of 100 mVp per pascal for a delta-sigma modulator. It is built on IHP SG13G2 with sg13_hv devices
on a 3.0 to 3.6 V analog supply and kit standard cells on a 1.08 to 1.32 V logic supply, and it
works from 0 to 70 C over a band of 20 Hz to 20 kHz.

A PMOS source follower drives the sensor's substrate and, through a pseudo-resistor, its guard
plate, so the parasitic capacitances C0 and Cp2 carry almost no signal charge (two-terminal
bootstrapping). A dummy follower makes the path pseudo-differential. A capacitive-feedback PGA with
a 5-bit cap_cmim feedback array sets the gain. At every power-up the calibration logic mic_cal
injects a known charge into the sensing node and runs a binary search of the gain code against a
threshold from an rppd ladder, so the sensitivity stays within 0.5 dB of target over a spread of
sensor parasitics of plus or minus 30 percent.

The IP is delivered as the analog macro `micpreamp` (SPICE, with the follower core fe_core drawn
as layout) and the calibration logic `mic_cal` (synthesisable SystemVerilog), which you place in
the dvdd domain of your SoC.

## Block diagram

```
            avdd                                      clk rst_n (dvdd)
  sensor      |                                            |
  bp --VM--CM-+-- mm --+-------------+                +---------+
  guard --C0--'        | fe_core     | sub --Cin--+   | mic_cal | code, preset,
  sub --Cp2-- mm       | follower x2 |--------    |   |  (SV)   | az, inj, strobe
  guard-Cp1-- sub      | pseudo-R    | sf_d -Cin--+   +---------+
                       | injector    |            |      |  ^
                       +-------------+         +--+--+   |  | cmp
                          ^ vb_in, inj_lo/hi   | pga |   v  |
                          |                    | OTA |  shifters
                       ladder (rppd) -- vcm -->| Cf  |--+--> outp, outn
                          |  vth taps          +-----+  |
                          +------------------> comparator (StrongARM)
                       bias (iref 1 uA)
```

## Pins

Analog macro `micpreamp` (circuit/micpreamp.spice):

| Pin | Direction | Domain | Function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | logic supply of the level shifters |
| vss | ground | | common ground |
| iref | input | avdd | 1 uA reference current into the IP |
| mic_in | analog | avdd | sensing node, to the sensor membrane (mm) |
| mic_sub | analog output | avdd | bootstrapped drive of the sensor substrate (sub) |
| mic_guard | analog output | avdd | bootstrapped drive of the guard plate, through a pseudo-resistor |
| outp, outn | analog output | avdd | differential output about 0.5 avdd, for a sampling load of 2 pF a side |
| preset, az, inj, strobe | input | dvdd | calibration controls from mic_cal |
| code4 to code0 | input | dvdd | gain code from mic_cal, 16 nominal, a higher code gives a lower gain |
| cmp | output | dvdd | comparator decision to mic_cal |

Calibration logic `mic_cal` (rtl/mic_cal.sv):

| Pin | Direction | Function |
|---|---|---|
| clk | input | 1 MHz calibration clock, gated off inside mic_cal once the search ends |
| rst_n | input | active-low reset, which starts a calibration when it rises |
| cmp | input | comparator decision from the macro |
| preset, az, inj, strobe | output | calibration controls to the macro |
| code[4:0] | output | gain code to the macro, held after the search |
| cal_done | output | high once the code is final |

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| avdd | 3.0 | 3.3 | 3.6 | V |
| dvdd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | 0 | 27 | 70 | C |
| iref | | 1 | | uA |
| clk | | 1 | 1 | MHz |
| Sensor parasitics C0, Cp1, Cp2 | 1.4 | 2 | 2.6 | pF each |
| Sensor capacitance C_M | | 1 | | pF |
| Sensor signal V_M | | 10 | | mVp per pascal |
| Output load | | 2 | | pF a side |

The sign-off corners are typical (tt, 3.3 V, 1.2 V, 27 C), slow_cold (ss, 3.0 V, 1.08 V, 0 C,
worst-case resistors, capacitors and HBTs) and fast_hot (ff, 3.6 V, 1.32 V, 70 C, best-case).

## Electrical characteristics

The figures below are the sign-off tables of the `.ci/run` run on a clean clone of commit
@RUN@, over the three corners. "Extracted" means that the follower core fe_core was simulated from
its drawn layout with its extracted capacitances, and the other blocks from their schematics with
estimated wire loads. "Model" means the Verilog-A model with the parameters fitted at that corner.
Noise figures are estimates from .noise with the clock stopped, because ngspice has no periodic
noise analysis.

@TABLE@

## Calibration sequence

mic_cal starts when rst_n rises, with clk running at 1 MHz:

| Phase | Cycles | preset | az | inj | strobe | Action |
|---|---|---|---|---|---|---|
| preset | 128 | 1 | 1 | 0 | 0 | sensing nodes and guard held, OTA autozeroed, comparator samples the threshold |
| trial, 5 times | 32 | 0 | 1 in cycles 0 to 7 | 1 in cycles 9 to 29 | 1 in cycles 11 and 12 | trial bit set, autozero released, step injected, decision at cycle 13 |
| done | | 0 | 0 | 0 | 0 | code held, cal_done high, clock gated |

The preset and the search take 288 cycles, so cal_done rises 288 us after the release of reset at
1 MHz (at 537.5 us in the calibration testbench, whose reset rises at 250 us). A trial keeps its bit when the
output step exceeds the threshold. The threshold sits half a code step below the target, so the
error is within half a step of about 0.47 dB. The calibrated gain scales with the kit's cap_cmim
corner, because the injector and the feedback array are both cap_cmim. The target therefore moves
with the kit parameter cap_cpara, as the specification defines it.

## Integration requirements

- Power-up order: avdd first, then dvdd, then rst_n. Hold rst_n low until avdd, dvdd and the
  sensor polarisation have settled. While dvdd is absent, the level shifters hold preset and az
  high and inj and strobe low, so the analog part stays in its held state.
- Polarisation: the backplate bias must be settled before rst_n rises. A bias that still ramps
  during the search moves the sensing node and corrupts the decisions.
- Reset: release rst_n from a register on clk. A release that misses an edge delays the
  calibration by one cycle only.
- Clock: 1 MHz. A faster clock shortens the 2 us between injection and strobe, which the PGA needs
  to settle within 0.5 percent at slow_cold.
- Sound at power-up: a tone present during the search is averaged only by the search itself. A
  10 Pa, 1 kHz tone moves the calibrated gain by at most 0.31 dB, and leaves up to 84 mV of output
  offset (below). Calibrate in a quiet moment where you can.
- Loads: outp and outn drive the modulator's sampling capacitors (2 pF a side in the testbenches).
  mic_sub and mic_guard drive only the sensor.
- Recalibration: pulse rst_n low. The search then restarts from the preset phase.

## What is not met

The following figures miss the specification or were not measured in the run above. Each stands
in `signoff/pending` with its reason.

| Item | Figure | Limit | Reason |
|---|---|---|---|
| Gain error after calibration over 10 mismatch samples | 9 samples give code 19 and -0.082 to -0.067 dB; sample 1 stops | within 0.5 dB | Sample 1 stops with "timestep too small" during the avdd ramp of the testbench, before the logic leaves reset. The stop arises in ngspice's solution and is listed as a tool limit. |
| Output offset after a calibration with a 10 Pa tone present | -84 and +82 mV at typical, -76 and +76 mV at slow_cold | within 50 mV | The last autozero stores the instantaneous value of the tone. Three fading servos were tried and none was kept. |
| Input capacitance of the follower core | 0.358 to 0.365 pF | 0.35 pF budget | The follower was enlarged to meet the SNR row. The boost row is still met (11.9 dB against 10 dB). |
| Trim with a 10 Pa tone at 20 kHz during the search | moves the trim by 0.9 dB or more | 0.5 dB | The majority decision over repeated trials that would fix it is not built. |
| SNR, stretch | 60.43 dBA at fast_hot | 64 dBA (stretch) | The follower's noise sits at its floor with a 1 pF sensor. |

The model's THD below 20 Pa is about 20 dB better than the transistors', whose second harmonic near
-80 dB at 10 Pa the model does not carry, so use the transistor figures above for distortion.
The crossings of the operating ranges (slow and hot at low supply, and the others named in the
crossings document) were last run on older circuits and not on the merged core.

## Plots

The plots are made by `scripts/plots.py` (`make plots`) from the same sign-off run and say so in
their footer.

![Frequency response at both code extremes](plots/response.png)

![A-weighted input-referred noise and each group's share at fast_hot](plots/noise.png)

![THD against level at code 16](plots/thd.png)

![Calibrated gain error over parasitics and corners](plots/gain_error.png)

![Follower core fe_core as drawn](fe_core_layout.png)
