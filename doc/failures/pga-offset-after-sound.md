# PGA: output offset stored by the last autozero

## What was seen

With a 10 Pa, 1 kHz tone present through the power-up calibration, the differential output keeps an offset of -85 mV at typical and -76 and +76 mV at slow_cold (clean-clone run of commit da31021, row offset_after_sound, limit 50 mV). The row is not met.

The calibration's last autozero release lands near a zero of the bench tone, so the row sees only a small part of what the same sound can leave. A bench that opens the last autozero at a peak of the tone and raises cal_done 24 us later, as the logic does, gave -1009 mV 29 to 30 ms after the release at typical, code 20 (settle bench of the attempts below, with the servo taken out of a copy of its netlist). At 1 Pa the same deck drifted by about 2 mV per ms after the release.

## Cause

Opening autozero samples the sound on the input capacitors. The only DC path of the virtual grounds is the feedback pseudo-resistor, which holds the stored charge for seconds at fast_hot and for minutes at slow_cold.

Sound can only be told from offset by averaging for some milliseconds. For 2.5 percent of the swing at 1 kHz, a high-pass that clears the offset must end with a time constant of at least 6 ms, and it must not be released abruptly.

## Leak timed by the logic, not built

A switched-capacitor leak clocked after the search was rejected on its run time. With the clock left running after the search, the calibration deck from 0.54 to 1.1 ms took 1079 s against 786 s with the clock gated (ngspice -b on copies of the typical -10 Pa deck, the second with a Verilator build of mic_cal whose clock gate was held open). Each clocked millisecond costs about 520 s, so a settling phase of 40 ms would take close to six hours a run.

## Attempt 1: fading servo with sensing dividers

A servo in the PGA sensed outp - outn through capacitive dividers (one unit over five, cleared to vcm by autozero) and returned a differential current to the virtual grounds through a PMOS pair. NMOS sinks removed the pair's common-mode current. The tail current faded as 1/t from the end of the search: cal_done, shifted up to avdd by an added up-shifter, kicked a node of about 5 pF up, and a diode-connected NMOS then discharged it on its own subthreshold current. The calibration bench measured its tone 8.6 ms after the search (commit 32988b0 on the branch s2-settle).

- The settle bench gave -10 to -24 mV at typical, slow_cold and fast_hot in either polarity (`signoff sim signoff/micpreamp.toml settle --samples 0 --at sound=10,-10`).
- Three mismatch samples of the settle bench at typical, +10 Pa, gave +9.6, -98.5 and +65.4 mV (`--samples 3 --at sound=10` on a copy whose row asked for samples). The servo drives the output to its own input offset divided by the dividers' gain of 0.18.
- `signoff run signoff/micpreamp.toml --only spec` on that commit: 11 of the 24 calibration runs stopped with "timestep too small", all four sound runs among them (typical +10 Pa at 75.9 us, the others 1 ns after a logic edge between 388.5 and 532.5 us), against 3 of 24 before. The boost, noise, response, array and stability benches failed their operating point with preset and autozero open, at one to all three corners.
- Variants of the boost deck's netlist traced the failed operating points to the divider gates. With their reset switches off, their only DC path was junction leakage. With the gates tied to vcm the operating point was found. At fast_hot the gates sat at 0.45 V, which turned the pair fully on and tied vgp to vgn, so the low corner read 192 Hz at code 0.
- The stop at 388.5 us in mismatch sample 2 came again in a copy of the deck run to 560 us. It did not come with the servo removed, nor with the maximum step back at 0.5 us instead of 5 us, so it only shows that both changes move the edge stops.

## Attempt 2: pseudo-resistors on the divider gates

Each divider gate was given a 12-device pseudo-resistor to vcm. Tried on a copy of the boost deck's netlist at typical only, the operating point with preset and autozero open still failed.

## Attempt 3: servo sensing the outputs directly

The dividers were removed and the pair's gates tied to outp and outn (commit 34a850b on the branch s2-settle). The boost, response and noise benches found their operating points again, and the settle bench gave -11 and -21 mV at typical in the two polarities. The servo does not switch off once it has faded, though. At fast_hot the leakage of its devices left a high-pass at 16.2 Hz at code 0 (1.2 Hz without the servo) and raised the PGA's share of the noise from 3.18 to 6.23 uV, so the SNR was 58.3 dBA against the 60 dBA row (`signoff sim signoff/micpreamp.toml noise --samples 0 --corner fast_hot` and `response --samples 0 --at code=0`). That misses a binding row, so the attempt was not landed. The calibration runs were not repeated.

## Settle mode

A settle mode after the calibration, timed by a capacitor that its own subthreshold diode charges,
puts a current-biased element across each feedback network and from mm to vbf, the filtered vb_in,, fades it as 1/t
and switches it off about a second after cal_done (failure note on the settle mode). Its elements draw
their bias from their own ends through NMOS sinks, so no junction in an avdd well leaks into vg or
mm, and every node of them keeps a DC path between modes through a hold switch. The calibration
runs kept their operating points and none stopped. From 30 to 35 ms after cal_done the offset was
-20.5 and -33.6 mV at typical and -1.5 and -86.3 mV at slow_cold with 10 Pa at 0 degrees (`make
settle-check SETTLE_PHASE=0`, commit 7a18219), and -7.3 and -26.0 mV at typical (0fedbec) and
+2.0 and -116.4 mV at slow_cold (944e68a) after later changes. In the row's own window, 0.6 to 1.6 ms after
cal_done, the mode is still clearing and the offset reads several hundred millivolts.

## Judged on the model, and back

For a time the row read the offset from the settle bench on the Verilog-A model, from 30 ms after
cal_done through the bump from mm. With the model's mode fitted on transistors and given the
elements' linear range, that bench missed the row too (above). With the mode taken out, the row
reads the transistor calibration bench again.

## State

No settle mode is in the product, and the row offset_after_sound stays open with -83 to +83 mV in
the calibration bench. The settle mode above was merged with the supply revision on a5d6dc5 and
then taken out again: its sensing sections, held from vbf by NMOS switches whose gate follows
avdd, took the supply rejection to -41.0 dB at every corner (`signoff sim signoff/micpreamp.toml
supply --samples 0` on a5d6dc5), PMOS holds gated by run_h kept -57.5 dB but left the end state
without an operating point at slow_cold in the noise bench, and the model with the elements'
fitted linear range gave -122.5 to +125.2 mV at slow_cold and -83.6 to +83.6 mV at typical
(`settle` bench on a5d6dc5). The row's out_of_reach lists the three settle attempts, and the
settle mode's note (failure note on the settle mode) describes the circuit.
