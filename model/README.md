# Verilog-A model of the front end

`micpreamp.va` is a continuous-time model of the front end with its bench sensor, for records that
are too long for the transistors: long spectra, SNDR, distortion against level and power-up
calibrations with sound. It holds no event, so OpenVAF compiles it exactly, and the calibration
logic samples its comparator on the logic's own clock through d_cosim.

The model follows the circuit node by node. V_M drives C_M onto the sensing node, which carries
C0, Cp1 and Cp2 of the sensor (2 pF each times `cpar`), the 0.1 pF pad and the core's own input
capacitance. The follower drives sub with gain A, and sub bootstraps Cp2 and, through the guard,
C0. The dummy follower sits on its held node. Each side of the PGA is a charge balance on its
virtual ground: Cin, the fixed feedback units, the switched units on the output or on vcm, the
OTA's input capacitance, the feedback pseudo-resistor (a sinh law) and the autozero switch. The OTA
is one state whose input error is an odd polynomial of its differential output, so its gain falls
at large swing, and whose capacitance sets the unity-gain frequency. The outputs sit about vcm
behind a small resistance. The injector moves the bottom plate of C_inj from inj_lo to inj_hi, and
the comparator compares the output step since the last autozero with the ladder threshold.

The settle mode clears what the last autozero and the release of preset store of a loud sound
("Settle mode", section "Control law"). A rising cal_done kicks a control node up by `settle_kick`,
and a discharge that grows exponentially with the node's level brings it down, as the timer's diode
does in the circuit. The mode's conductance follows exp((V - settle_kick)/settle_slope), so it
fades as t1/(t + t1) from cal_done without a clock. It acts across each feedback network, from the
virtual ground to the output, with `settle_g_pga` at cal_done, and from mm and mm_d to vb_in with
`settle_g_mm`. The time constant of each node then grows as alpha (t + t1), where alpha is the
node's capacitance over the conductance at cal_done times t1, and a charge stored on the node falls
as (t1/(t + t1))^(1/alpha). When the conductance has faded to `settle_end` of its start, the
elements switch off within about a millisecond, as the circuit's end detector opens their switches.
Preset clears the control node, so a calibration started during the mode finds the feedback at its
normal resistance.

## Ports

| Port | Direction | Function |
|---|---|---|
| vm | input | V_M of the sensor against vss, 10 mVp per pascal; no current is drawn |
| outp, outn | output | differential output about 0.5*avdd, behind `r_out` |
| cmp | output | comparator decision from 0 to V(dvdd), high when the step exceeds V_th |
| preset, az, inj, strobe | input | calibration controls from the logic, 0 to V(dvdd) |
| c4 to c0 | input | gain code, 16 nominal, a higher code gives a lower gain |
| dvdd | input | logic supply, sets the logic threshold at half its level |
| vss | ground | reference of every port |
| cal_done | input | end of the calibration from the logic, 0 to V(dvdd); its rising edge arms the settle mode |

The logic inputs are read with a tanh of width `v_logic` about half of V(dvdd). Until dvdd passes
`v_release`, preset and az read as high and the other inputs as low, as the level shifters give
them. The comparator input is sampled while strobe is low and held from its rising edge, where
the StrongARM latch decides. The decision copies that sample while strobe is high, holds after it
and is cleared low while az is high.

## Parameters

Instance parameters are `cpar` (1.0) and `gain_scale` (1.0). `gain_scale` multiplies the signal
that the follower hands to the PGA, for the tone and the injected step alike, so that a testbench
can move the calibrated code over the whole trim range. Every other parameter is a model parameter
whose default is the typical fit.

| Parameter | Meaning | Fitted from |
|---|---|---|
| `avdd` | analog supply, sets vcm, vb_in and the ladder taps | corner |
| `a_follower`, `cp_in` | follower gain, core input capacitance without the pad | follower core with the sensor at 1 kHz, node balance at mm |
| `cp_slope` | rise of the core capacitance per volt above vb_in | core 100 mV either side of vb_in |
| `c_guard_core` | capacitance of the guard to ground in the core | guard over mm at 1 kHz |
| `sub_shift`, `sfd_shift` | DC of sub and sf_d less A times the sensing node | follower operating point |
| `r_mm`, `r_mm_dummy`, `r_guard` | sensing-node and guard pseudo-resistors | 10 mV across the element |
| `c_inj`, `inj_gain` | injection capacitor and the charge of its step over c_inj*dV | capacitor, step on sub |
| `vb_frac` to `vth_frac` | ladder taps as fractions of avdd, V_th = vth_p - vth_n | ladder operating point |
| `c_in`, `c_unit` | PGA input capacitor and feedback unit | capacitors at 1 kHz |
| `c_f_extra` | feedback capacitance beyond the units | PGA gain at codes 0, 16 and 31 |
| `c_vg` | OTA input capacitance, 2 pF estimate | not fitted |
| `a0`, `comp3`, `comp5` | OTA input error = v/a0 + comp3 v^3 + comp5 v^5 + knee | OTA in resistive feedback |
| `knee_gain`, `knee_v`, `knee_width` | extra error per volt past the CMFB's saturation, a softplus knee | same sweep |
| `gbw` | OTA unity-gain frequency | PGA upper corner at code 16 |
| `ota_offset` | OTA input error at zero output, which the output keeps after autozero | OTA in resistive feedback |
| `r_feedback`, `v_feedback` | feedback pseudo-resistor, I = v_feedback/r_feedback sinh(V/v_feedback) | 10 mV and 0.75 V across it |
| `white_*`, `flicker_*`, `exponent_*` | noise of fe_core, pseudo_r, pga and other, referred to V_M | front-end .noise at the calibrated code |
| `settle_t1` | time from cal_done at which the settle conductance has fallen to half | source default, 25 ms |
| `settle_g_pga`, `settle_pga_skew` | settle conductance across each feedback network at cal_done, and its relative difference between the sides | 0 in every fitted card |
| `settle_g_mm` | settle conductance from mm and from mm_d to vb_in at cal_done | 0 in every fitted card |
| `settle_end` | fraction of the starting conductance at which the elements switch off | source default, 0.09 |
| `settle_kick`, `settle_slope`, `settle_c`, `settle_r_clear`, `settle_end_width` | kick and exponential slope of the control node, its capacitance, its clearing resistance under preset and the width of the switch-off in its level | not fitted |

The front end as built has no settle mode, because the attempts to build one missed their rows
(failure note on the output offset stored by the last autozero). The model bench therefore writes
`settle_g_pga` and `settle_g_mm` as 0 into every card, and the mode in the model is off in every
row. The source's defaults (t1 of 25 ms, 0.3 nS at cal_done, end at 0.09) describe the law that
"Settle mode" states, so the logic testbench, which loads no card, still exercises the arming and
the clearing of the control node. The model's elements are linear conductances, while each section
of the circuit was linear only up to about 2 Ut across it.

`c_dummy`, `c_vg`, `r_preset`, `r_az`, `r_out` and the comparator's `cmp_*` and `tau_track` are
estimates and are not fitted. The core capacitance of mm is nonlinear, and its charge is carried on
an internal node. ngspice integrates the ddt of a nonlinear charge of an OSDI model with an error
of first order in the step, which moved mm by 0.35 mV a second under a 10 Pa tone at a 20 us step,
and that drift came back through the PGA as a slow output offset. The noise of every group is
referred to V_M at the calibrated code with `cpar` at 1, so it does not follow `cpar`, `gain_scale`
or the code. The comparator has no offset of its own and takes its threshold straight from the
ladder taps. The model's two sides differ only by `ota_offset` and `settle_pga_skew`, so a mismatch
sample reaches it through the parameters fitted on that sample. The model has no second harmonic
beyond that of the core capacitance, so it reads the THD at 10 Pa about 20 dB better than the
transistors (see "Records on the Verilog-A model").

## Use

Compile the model and load it before the circuit is read:

```
openvaf model/micpreamp.va -o build/model/micpreamp.osdi
```

```
.control
pre_osdi build/model/micpreamp.osdi
.endc
Nfront vm outp outn cmp preset az inj strobe c4 c3 c2 c1 c0 dvdd 0 cal_done micpreamp cpar=1.0
.model micpreamp micpreamp_model
```

The model bench (`scripts/model_bench.py`, bench `model` of the front end's configuration) fits
the parameters at each corner from block runs on transistors and writes them as a model card,
`micpreamp_fitted.model`, in its run folder. It then calibrates the model with mic_cal through
d_cosim, and compares the model's 1 kHz gain at the code found with an .ac of the transistors at
that code. `benches/model_calibration.spice` is the calibration deck, and the decks
`benches/model_*.spice` are filled in by the script.

`scripts/model_records.py` runs the long records on a fitted card and writes
`build/model_records/summary.md`.

Tie cal_done low in a deck at a fixed code, as the small-signal decks do, and the mode stays off.
`scripts/loud_powerup.py` runs power-ups with a 10 Pa tone (`benches/model_settle.spice`). `make
settle-record` runs every phase at typical and slow_cold over the bump from the sensing node and
writes the tables into the records. With the fitted cards the mode is off, so the record shows
what the front end as built keeps. The front end's configuration runs the same script as the
bench `tone_20khz`, which runs the search against a 10 Pa, 20 kHz tone for the row sound_20khz.
