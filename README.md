# MEMS microphone front end

A self-calibrating readout front end for a single-ended MEMS capacitive microphone on IHP SG13G2,
for wearable and earbud audio chips. A PMOS source follower drives the sensor substrate and,
through a pseudo-resistor, its guard plate, so the parasitics C0 and Cp2 are bootstrapped. A dummy
follower makes the path pseudo-differential, and a capacitive-feedback PGA with a 5-bit cap_cmim
array gives 100 mVp per pascal differential to a later delta-sigma modulator. At every power-up
the calibration logic injects a known charge into the sensing node and searches the gain code
with a StrongARM comparator against a threshold from an rppd ladder. The analog path runs from
avdd (3.0 to 3.6 V, sg13_hv devices), the logic from dvdd (1.08 to 1.32 V), over 0 to 70 C.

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

RESULTS_TABLE

## Use

You need ngspice 45 with d_cosim and vlnggen, Verilator, Python 3.11 and the IHP SG13G2 kit under
`$PDK_ROOT`. The project also needs `signoff`, the sign-off tool installed on the design machines,
which judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Simulate the calibrated front end at typical and print its figures:

```
make sim
```

Run the tests, which are the measurement package's unit tests and then `signoff run` on each
configuration in `signoff/`:

```
make test
```

`.ci/run` installs what the project uses and runs `make test`. CI_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | One SPICE subcircuit a block, and `micpreamp.spice`, the analog top level with estimated wire loads |
| `benches/` | ngspice testbenches, the bench sensor and the shared fixtures |
| `rtl/`, `cosim/` | Calibration logic in SystemVerilog and its d_cosim wrapper |
| `measure/` | A-weighting, SNR and THD measurement (product code) |
| `scripts/gmid.py` | gm/ID tables swept in ngspice and the first-cut sizes of the path |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review, and one note for each design failure met |
| `tests/` | Unit tests of the measurement package, with their cases |

## Integration

The SoC must hold rst_n low until avdd, dvdd and the sensor polarisation have settled. The
calibration starts when rst_n rises and takes 288 cycles of the 1 MHz clock, after which cal_done
is asserted and the logic gates its own clock. While dvdd is absent the level shifters hold the
sensing nodes in preset and the PGA in autozero.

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
