# MEMS microphone front end

A self-calibrating readout front end for a single-ended MEMS capacitive microphone on IHP SG13G2,
for wearable and earbud audio chips. A PMOS source follower drives the sensor substrate and,
through a pseudo-resistor, its guard plate, so the parasitics C0 and Cp2 are bootstrapped. A dummy
follower makes the path pseudo-differential, and a capacitive-feedback PGA with a 5-bit cap_cmim
array gives 100 mVp per pascal differential to a later delta-sigma modulator. At every power-up
the calibration logic injects a known charge into the sensing node and searches the gain code
with a StrongARM comparator against a threshold from an rppd ladder. The analog path runs from
avdd (3.0 to 3.6 V, sg13_hv devices), the logic from dvdd (1.08 to 1.32 V), over 0 to 70 C.
The follower sources are cascoded, the sensing nodes' bias vb_in is filtered inside the core, and
the injector parks on vss, so a ripple on avdd reaches the output at about -58 dB.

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

## Results

The tables below are the specification tables that `signoff run` wrote (spec/table.md of each
configuration's build folder) in the `.ci/run` run on a clean clone of commit ee96f89, with an
empty HOME, which passed in 552 s of `make test` on 8 cores. The run on a clean clone of 0ad0ddd,
the last commit that changed a script or configuration, passed in 527 s and gave the same figures,
with the new descriptions of the rows offset_after_sound and powerup_absent that the tables below
carry. The front end ended in SIGNOFF OPEN with four rows open (gain_calibrated,
offset_after_sound, sound_20khz and the slow_cold sample of the supply rejection, listed in
`signoff/pending`), fe_core in SIGNOFF PASS, and the four planted faults were caught. The datasheet
(doc/datasheet.md) gives the same figures with their minimum, typical and maximum. The follower
core fe_core is simulated from its drawn and extracted layout in every bench of the front end, with
its parallel fingers merged, and the other blocks from their schematics with estimated wire loads.
signoff prints "on the schematic" for every row of the front end because those blocks are
schematics. The noise figures are estimates from .noise with the clock stopped. The SNR and noise
figures are at the nominal sensor parasitics of 2 pF. The SNR falls as the parasitics grow, and
with parasitics 30 percent above nominal it is below 60 dBA at fast_hot.

Front end (signoff/micpreamp.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output at 1 Pa, 1 kHz, fixed code 16, within the trim range | at least 70.8, at most 141.3 | 111.22 | mVp | typical | 111.22 | 111.22 | met on the schematic |
| Differential output at 1 Pa, 1 kHz, fixed code 16, at every corner | at least 70.8, at most 141.3 | 111.22 | mVp | typical | 111.12 | 111.22 | met on the schematic |
| Gain error at code 16 before trim, over the parasitic sweep (reported) | no limit | 0.9319 | dB | typical cpar=0.7 | -0.0071801 | 1.7587 | measured on the schematic (stretch) |
| Gain error after power-up calibration against the cap_cmim-scaled target, parasitics 0.7 to 1.3 | at least -0.5, at most 0.5 |  | dB |  |  |  | not measured |
| Gain error after calibration, mismatch samples at nominal parasitics | at least -0.5, at most 0.5 | -0.06749 | dB | typical cpar=1.0 sample 8 | -0.06749 | -0.058571 | met on the schematic |
| Supply current from avdd and dvdd after calibration, clock stopped | at most 180 | 165.21 | uA | typical | 165.21 | 165.21 | met on the schematic |
| 1 kHz signal boost over the unbootstrapped follower, extracted core | at least 10 | 12.051 | dB | typical | 12.051 | 12.051 | met on the schematic |
| Small-signal resistance of the sensing-node pseudo-resistor | at least 50 | 1738.2 | GOhm | fast_hot | 1738.2 | 80195 | met on the schematic |
| SNR at 1 Pa, A-weighted 20 Hz to 20 kHz, estimated from .noise with the clock stopped | at least 60 | 60.433 | dBA | fast_hot | 60.433 | 61.418 | met on the schematic |
| SNR at 1 Pa, stretch | at least 64 | 60.433 | dBA | fast_hot | 60.433 | 61.418 | missed on the schematic (stretch) |
| THD at 10 Pa, 1 kHz | at most -40 | -86.692 | dB | fast_hot pa=10 | -88.653 | -86.692 | met on the schematic |
| THD at 20 Pa, 1 kHz, stretch | at most -40 | -45.188 | dB | slow_cold pa=20 | -50.911 | -45.188 | met on the schematic (stretch) |
| Low -3 dB corner at both code extremes | at most 25 | 1.2226 | Hz | fast_hot code=0 | 0.12177 | 1.2226 | met on the schematic |
| Gain at the highest-gain code over the gain at code 16 | at least 3 | 5.485 | dB | slow_cold | 5.485 | 5.5002 | met on the schematic |
| Gain at code 16 over the gain at the lowest-gain code | at least 3 | 3.1612 | dB | slow_cold | 3.1612 | 3.1661 | met on the schematic |
| Largest gain step between adjacent codes | at most 0.5 | 0.46694 | dB | typical | 0.46508 | 0.46694 | met on the schematic |
| OTA differential loop phase margin at both code extremes, extracted core | at least 60 | 89.39 | deg | typical code=31 | 89.39 | 89.784 | met on the schematic |
| Common-mode feedback loop phase margin at both code extremes | at least 45 | 63.031 | deg | slow_cold code=0 | 63.031 | 67.546 | met on the schematic |
| OTA phase margin in unity feedback through the autozero switches | at least 45 | 88.482 | deg | fast_hot | 88.482 | 89.222 | met on the schematic |
| Verilog-A model against transistors on calibrated 1 kHz gain | at least -0.2, at most 0.2 | 0.0031246 | dB | fast_hot | 0.0023946 | 0.0031246 | met on the schematic |
| Failed checks of the self-checking logic bench | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Routing and DRC violations of the routed calibration logic | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup or hold slack at the slow corner with a 5% derate | at least 0 | 0.3734 | ns | typical | 0.3734 | 0.3734 | met |
| Worst setup or hold slack at the fast corner with a 5% derate | at least 0 | 0.1288 | ns | typical | 0.1288 | 0.1288 | met |
| Current of the PGA feedback pseudo-resistor at 0.75 V, either polarity | at most 50 | 1.7473 | pA | fast_hot | 0.063829 | 1.7473 | met on the schematic |
| Small-signal resistance of the PGA feedback pseudo-resistor | at least 300 | 517.04 | GOhm | fast_hot | 517.04 | 29083 | met on the schematic |
| Gain error after a power-up calibration with a 10 Pa, 1 kHz tone present throughout, either polarity, measured on that tone | at least -0.5, at most 0.5 | -0.2835 | dB | slow_cold sound=-10 | -0.2835 | 0.13304 | met on the schematic |
| Differential output offset after a power-up calibration with a 10 Pa, 1 kHz tone present throughout, either polarity, with the last autozero opening 513.5 us after the tone's start, at -0.085 of its peak | at least -50, at most 50 | -83.263 | mV | typical sound=-10 | -83.263 | 82.948 | missed on the schematic |
| Gain error after a power-up calibration with a 10 Pa, 20 kHz tone present throughout, worst of six phases in either polarity, from the Verilog-A model fitted on transistors | at least -0.5, at most 0.5 | 2.3062 | dB | typical | 2.3062 | 2.3062 | missed on the schematic |
| Output step at the strobe, 2 us after injection, against its settled value, at codes 8 and 31 | at least -0.5, at most 0.5 | 0.25301 | % | slow_cold code=8 | 0.0028645 | 0.25301 | met on the schematic |
| Detector node absent inside the shifters as a fraction of avdd, from 0.2 V of avdd until dvdd arrives | at least 0.5 | 0.75526 |  | typical | 0.75526 | 0.77458 | met on the schematic |
| Forced state of the up-shifter latches as a fraction of avdd, from 0.2 V of avdd until dvdd arrives | at least 0.3 | 0.57084 |  | fast_hot | 0.57084 | 0.63127 | met on the schematic |
| Cleared state of the comparator's SR latch as a fraction of avdd, from 0.2 V of avdd until dvdd arrives | at least 0.3 | 0.57805 |  | fast_hot | 0.57805 | 0.61938 | met on the schematic |
| dvdd that releases the shifters, above the dvdd at which the up-shifters follow their inputs | at least 0.05 | 0.12675 | V | slow_cold | 0.12675 | 0.21095 | met on the schematic |
| dvdd that releases the shifters, at least 0.1 V below the lowest dvdd | at most 0.98 | 0.91394 | V | slow_cold | 0.84548 | 0.91394 | met on the schematic |
| Differential output per volt of avdd ripple at 217 Hz and 1 kHz, the worse of the two, fixed code 16 | at most -54 | -58.106 | dB | slow_cold | -60.772 | -58.106 | met on the schematic |
| Differential output per volt of avdd ripple, mismatch samples | at most -54 | -56.803 | dB | fast_hot sample 4 | -67.683 | -56.803 | met on the schematic |

The row gain_calibrated has no figure here, because its calibration transient at slow_cold with
cpar 1.3 stopped with "Timestep too small" at 87.08 us, during the avdd ramp. Its other eight runs
gave -0.100 to -0.032 dB. The cause was not found (failure note on the stop during the avdd ramp
at slow_cold, cpar 1.3).

Follower core as drawn (signoff/fe_core.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Follower gain from mm to sub at 1 kHz, bootstrapped | at least 0.97 | 0.99859 |  | fast_hot | 0.99859 | 0.99863 | met |
| Capacitance of the sensing node to ground at 1 kHz, core and 0.1 pF pad | at most 0.35 | 0.33306 | pF | slow_cold | 0.32473 | 0.33306 | met |
| Step on the dummy output when the injector fires, against the step on sub | at least -0.5, at most 0.5 | 0.059764 | % | fast_hot | 0.04617 | 0.059764 | met |

`signoff run --release` was run on both configurations in the same clean clone of ee96f89 after
`.ci/run`. fe_core ended in SIGNOFF PASS. The front end ended in "SIGNOFF FAIL micpreamp (not
signed off): 2 passed; failed: spec", and it named only gain_calibrated, whose run at slow_cold
with cpar 1.3 stopped as above. The release accepted offset_after_sound and sound_20khz, which
carry out_of_reach records of three attempts each (`doc/attempts/`).

## Use

You need ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, OpenVAF, Yosys,
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and KLayout, Python 3.11 and the IHP SG13G2
kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off tool installed on the design machines,
which judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Simulate the calibrated front end at typical and print its figures, which takes about three
minutes:

```
make sim
```

Run the tests, which are the measurement package's unit tests and then `signoff run` on each
configuration in `signoff/`:

```
make test
```

Count the calibration runs that stop, over 30 mismatch samples and the four runs with sound, outside
CI (about 20 minutes on 8 cores, table in `build/edge_stops/summary.md`):

```
make edge-stops
```

Fit the Verilog-A model at each corner and run its long records (SNDR from a long spectrum, THD
against level, the response over the band and power-up calibrations with sound), outside CI, in
about 6 minutes. Then draw the datasheet plots from the last `make test` and those records:

```
make model-records
make plots
```

Run power-ups with a 10 Pa tone at 8 phases in both polarities on the fitted model, over the bump
that the sensing node returns seconds later, and write their tables into `model/records.md`:

```
make settle-record
```

Run each block's shortest testbench at the crossings of the operating ranges, outside CI, and
rewrite the results of the crossings document:

```
make crossings
```

`.ci/run` installs what the project uses and runs `make test`. On the otherwise idle 8-core design
machine `make test` took 527 s in the run of 0ad0ddd, 508 s in that of 957ba11 and 552 s in that of
ee96f89, and the run of 9a5d706 took 968 s on a machine that was not idle.

## Benches

The supply bench (`benches/supply.spice`) puts a 1 V ac source on avdd and reads the
differential output at 217 Hz and 1 kHz with the sensing nodes held through noiseless 1 TOhm to a
DC source of their own, because a hold to vb_in would carry its ripple. The calibration bench runs
under two names: `calibration` for the quiet rows and `calibration_sound` for the rows with a
10 Pa tone present, so `make sim` judges only what it runs. The THD bench's code-0 run gives its
tone every coefficient again, delay included, so the tone starts after autozero opens. The
small-signal benches also hold the comparator's sampled inputs through noiseless 1 TOhm to vcm,
because the sampling switches' leakage otherwise drives them near avdd, where the operating point
failed in most mismatch samples at fast_hot.

Every bench drives the front end through the bench sensor, with 1 Ohm and 1 nF on each supply, 2 pF
of cap_cmim on each output for the later modulator, and the logic inputs from kit buffers on dvdd.
The follower core fe_core is simulated from its drawn layout, extracted with its wiring
capacitance, in every bench, with the parallel fingers of each device merged into one instance of
the total width ("Follower core layout", section "Merged netlist for the front-end benches"). The
other blocks are schematics with estimated wire loads. The benches at a fixed code start with
preset and autozero asserted and release them before they measure, as after a calibration. The
array and stability benches keep preset held, because their rows do not depend on it and the
operating point with both released is ill-conditioned. The stability bench opens the tie between
the OTA outputs and outp and outn inside the front end as built, so the loops are probed with the
comparator, the wire loads and the modulator load in place. Every bench stops on a failed operating
point instead of taking ngspice's transient fallback. The small-signal and THD benches start each
operating point with gmin stepping, because Newton from ngspice's own starting point does not
converge on their TOhm nodes. The calibration bench ramps avdd, then dvdd, then releases rst_n,
with mic_cal in the loop through d_cosim. Its 1 MHz clock is generated on the digital side with 5
ns edges, because the clock reaches only the logic. Pulse sources put a breakpoint on each clock
edge at which an output of the logic changes and 1 to 3 ns after it, because d_cosim cannot step
back and a step across an edge that the logic has already seen could stop the run. The noise
figures are estimates from .noise with the clock stopped, because ngspice has no periodic noise
analysis.

The model bench (`scripts/model_bench.py`) simulates the follower core, the ladder, the PGA and
the OTA on transistors at each corner, fits the Verilog-A model `model/micpreamp.va` to them,
compiles it with OpenVAF, calibrates it with mic_cal through d_cosim and compares its 1 kHz gain at
the code found with an .ac of the whole front end on transistors at that code ("Verilog-A model of
the front end"). `make model-records` runs the records that are too long for the transistors on
the fitted model, and `model/records.md` holds their results. The logic testbench
(`scripts/logic_bench.py`) runs mic_cal through d_cosim against the compiled model at gains that
put the best code from 1 to 30 and beyond both ends of the trim range, and with reset pulsed twice
in the middle of a search. The reset test (`scripts/reset_test.py`) runs mic_cal in Icarus and
counts every unknown output bit during and after reset. The flow script (`flow/run.py`) takes the
same RTL through the kit's stock OpenROAD flow and times the routed block at the slow and the
fast corner with a 5 percent derate.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | One SPICE subcircuit a block, and `micpreamp.spice`, the analog top level with estimated wire loads |
| `layout/` | The gdstk script that draws fe_core from the kit's PCells (`make layout`), its picture, and the script that merges the extracted fingers (`make merged`) |
| `benches/` | ngspice testbenches, the bench sensor and the shared fixtures |
| `rtl/`, `cosim/` | Calibration logic in SystemVerilog and its d_cosim wrapper |
| `model/` | Verilog-A model of the front end for OpenVAF, its user guide and the results of its long records |
| `flow/` | The stock OpenROAD flow of mic_cal on ihp-sg13g2: design configuration, constraints, timing script and `run.py` |
| `measure/` | A-weighting, SNR and THD measurement (product code) |
| `scripts/` | gm/ID tables swept in ngspice and the first-cut sizes of the path (`gmid.py`), the crossings runs (`crossings.py`), the count of calibration stops (`edge_stops.py`), the model bench and records (`model_bench.py`, `model_records.py`), the logic testbench and reset test (`logic_bench.py`, `logic_checks.py`, `reset_test.py`), the loud power-ups and the 20 kHz search on the model (`loud_powerup.py`) and the datasheet plots (`plots.py`) |
| `signoff/` | Sign-off configurations (the front end, and fe_core as drawn), the locked limits and the list of open items; `crossings/` and `diagnostics/` hold configurations that CI does not run |
| `doc/` | Datasheet and its plots, design review, and one note for each design failure met |
| `tests/` | Unit tests of the measurement package and the merge script with their cases, and the planted faults in `faults/` |

## Integration

The SoC must hold rst_n low until avdd, dvdd and the sensor polarisation have settled. The
calibration starts when rst_n rises and takes 288 cycles of the 1 MHz clock, after which cal_done
is asserted and the logic gates its own clock. Once avdd has passed the threshold of the hv
devices, and until dvdd passes 0.85 to 0.91 V, the level shifters hold the sensing nodes in preset
and the PGA in autozero. If avdd drops or is switched off while dvdd stays up, hold rst_n low until
avdd has settled again. Without that reset the front end is not preset again and stays away from
its operating point.

Sound at the microphone during the calibration moves the trim. A 10 Pa tone at 1 kHz is tolerated
in either polarity, but a tone at 20 kHz must stay below about 0.5 Pa for the same error, and any
loud sound at the end of the calibration leaves an output offset that decays with the PGA's
feedback pseudo-resistor. That offset is the sound's instantaneous value at the last autozero times
the gain, -83 and +83 mV after 10 Pa at typical in the calibration bench and about 1 V when the
autozero opens at a peak of the tone. Keep the sensor quiet at power-up where you can.

| Port | Direction | Domain | Function |
|---|---|---|---|
| avdd, vss | supply | | 3.0 to 3.6 V analog supply and ground |
| dvdd | supply | | 1.08 to 1.32 V logic supply |
| iref | input | avdd | 1 uA reference current into the IP |
| mic_in, mic_sub, mic_guard | analog | avdd | Sensor membrane, substrate and guard plate |
| outp, outn | output | avdd | Differential output around 0.5 avdd, 100 mVp per pascal |
| clk | input | dvdd | 1 MHz calibration clock |
| rst_n | input | dvdd | Active-low reset, starts a calibration when released |
| cal_done | output | dvdd | Asserted when the gain code is held |
| code[4:0] | output | dvdd | Gain code found by the calibration |
