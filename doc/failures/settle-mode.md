# Settle mode (not in the product)

This note describes the settle mode that was built and tried on commits 7a18219 to a5d6dc5, which
are kept in the history and not in the product. It met its offset budget at typical but not at
slow_cold, its running mode cost about 0.5 dB of calibrated gain in the calibration bench's window,
and once merged with the supply revision its sensing sections took the supply rejection from
-57.5 to -41.0 dB at slow_cold, and the end state found no operating point in the noise bench at
slow_cold. The front end therefore keeps no settle mode, and the row offset_after_sound stays open
with these attempts.


The last autozero of the calibration stores the sound present at its release on the PGA input
capacitors, and the release of preset stores it on the sensing node mm. With a 10 Pa tone at
1 kHz either can leave up to about 1 V of differential output offset, which the feedback
pseudo-resistor and the sensing pseudo-resistor would only clear over seconds to minutes. The
settle mode clears both. When cal_done rises it puts a conductance across each feedback network of
the PGA and from mm to vb_in, and then fades that conductance as 1/t, without the clock. Once the
fade is deep, about a second later, the elements are switched off and leave the feedback at its
normal resistance.

## Topology

The mode has three parts:

- a timer (`settle_timer`, inside `pga`), which makes the control current and the run signals,
- a settle element across each feedback network from vg to out (`settle_element` in
  `pga_feedback`), eight sections in series between two NMOS switches,
- one section from mm to vb_in and a matched one from mm_d to vb_in, each behind an NMOS switch on
  its sensing node, in the section "Settle element" of the follower core.

A section (`settle_section`) is a pair of PMOS devices (XMa, XMb) between its two ends, with their
common source x in their own well, and a diode-connected PMOS (XMd) from x to their shared gate g.
An NMOS sink draws the control current out of g. That current enters x from the two ends, so XMa
and XMb carry the gate drive of XMd at that current whichever end is higher. Because XMa and XMb
are 40 times XMd, a section conducts like a resistor of 2 Ut / (40 I) up to about 2 Ut across it,
and it leaves x about Ut/40 below its ends. Eight sections in series keep the 0.5 V swing of each
output at 10 Pa near that range. No junction on x or g sits in an avdd well, so the leakage of
such a junction (about 0.4 pA at fast_hot) cannot flow on to vg or mm.

Between modes the end switches are open, and a hold switch biases each section from vcm (PGA) or
vb_in (sensing nodes), so every gate and common source has its DC path and g stays at its running
level. The section on mm_d has no sound to clear. It matches the one on mm, so that the Ut/40 that a
section leaves on its node, and the switch's charge, appear on both sides of the path.

| Signal | Source | Function |
|---|---|---|
| cal_done | logic, dvdd | Starts the mode on its rising edge, last port of `micpreamp` |
| done_h | up-shifter XUD, forced low without dvdd | cal_done in the avdd domain |
| preset_h | up-shifter | Boosts the sinks at power-up and during a recalibration |
| settle_n | timer | Gate of every section's sink, carries the 1/t law |
| run_h, run_l | timer | Close the end switches and open the hold switches while the mode runs |

## Control law

While cal_done is low, the timer holds its node vc through XMarm at the level where the replica
XMr carries 35 nA from the OTA bias. The timer diode XMc is 1/2000 of XMr, so it would carry about
18 pA there, and XMfeed copies ten times its current into the sinks' diode. When cal_done rises,
vc is released and the timing capacitor Ct (20 pF, from avdd to vc) is charged by XMc alone. In weak inversion the diode current then falls as

    I(t) = Ct n Ut / (t + t1),    t1 = Ct n Ut / I0,

which depends on the threshold only through t1. The conductance of a section is proportional to
its sink current, so the high-pass time constant of each node grows in proportion to time:

    tau(t) = alpha (t + t1).

The ratio of a node's capacitance to Ct, n and the mirror ratios set alpha, and Ut cancels. The
figures below are from a deck of the timer and two settle elements alone (ngspice, with the avdd
ramp and the preset and cal_done edges of the calibration bench and 10 mV between the ends of
each element), on the PGA netlist of commit b4d6b67, which later commits leave unchanged. The time
is counted from cal_done.

| Time after cal_done | slow_cold | typical | fast_hot |
|---|---|---|---|
| 0.06 ms | 410 pS | 519 pS | 726 pS |
| 0.56 ms | 224 pS | 285 pS | 414 pS |
| 1.06 ms | 202 pS | 258 pS | 382 pS |
| 2.5 ms | 185 pS | 239 pS | 362 pS |
| 10.5 ms | 135 pS | 180 pS | 297 pS |
| 30.5 ms | 80 pS | 111 pS | 211 pS |
| 100 ms | 33 pS | 47 pS | 121 pS |
| 300 ms | 12 pS | 18 pS | 77 pS |
| 600 ms | 6.2 pS | 9.3 pS | 65 pS |
| end of the mode | 1.04 s | 1.10 s | 1.18 s |

At typical t1 is about 20 ms and alpha about 0.15 at code 20 (0.6 pF of feedback). The PGA's
corner is near 80 Hz in the calibration bench's window (0.6 to 1.6 ms after cal_done), and the time
constant passes 6 ms about 20 ms after cal_done. The first 0.1 ms runs faster, while each XMd
relaxes from the boost. At fast_hot the fade flattens above about 60 pS from 0.3 s on, where the
leakage of the PMOS drains on settle_n (about 0.4 pA each) is no longer small against ten times the
timer current. The mode then ends with a time constant of about 10 ms, which freezes up to about
16 mV of the 1 kHz ripple at 10 Pa. At slow_cold and typical it ends above 60 ms, and the frozen
ripple stays below 3 mV. The section on mm starts near 2 ms.

The mode ends when XMdet, a hundred times XMc, carries less than the 27 pA of XMload, about a
second after cal_done. run_h then opens the end switches, and the hold switches bias the sections
from their hold level. The state after that is the one that the small-signal benches force with
settle = 1: cal_done high and the timer current drawn down to 0.5 pA by a bench current source on
vc.

## Recalibration

While cal_done is low the mode does not run and the end switches are open. rst_n clears cal_done at
once, so a recalibration during the mode finds the feedback at its normal resistance. preset boosts
the sinks again, XMarm pulls vc back to its start level within about 0.3 ms, and the next rising
cal_done starts the mode again.

## Calibration bench

The calibration bench measures its 1 kHz tone 0.6 to 1.6 ms after cal_done, while the mode is
clearing the offset. With 10 Pa that offset is up to about 0.7 V and falls with a time constant of
2 to 4 ms. Without sound, mm moves from the charge left by the release of preset (about -2.5 mV at
typical) to the level of its settle section (about -1.4 mV) in the first 1.5 ms, which the PGA
passes as a drift of about 15 mV. A peak to peak reads either drift as gain, so the bench fits the
tone with an offset, a slope and a curvature in every run. The row offset_after_sound reads the
offset in the same window, on its way down, and stays open. The offset after the mode is read by
the settle check below.

The mode costs gain in the window, and the row gain_calibrated is missed at typical without sound:

| Run (typical, cpar 1.0) | Commit | Code | Gain error |
|---|---|---|---|
| no sound | b4d6b67 | 20 | -0.576 dB |
| no sound, reset pulsed 130 us after cal_done (recal = 1) | b4d6b67 | 20 | -0.576 dB |
| no sound | 0fedbec | 20 | -0.537 dB |
| 10 Pa, 0 degrees (settle check) | 7a18219 | 19 | -0.429 dB |
| -10 Pa, 0 degrees (settle check) | 7a18219 | 20 | -0.090 dB |
| 10 Pa at slow_cold (settle check) | 7a18219 | 23 | -0.421 dB |
| -10 Pa at slow_cold (settle check) | 7a18219 | 24 | -0.239 dB |
| 10 Pa, 0 degrees (settle check) | 0fedbec | 19 | -0.200 dB |
| -10 Pa, 0 degrees (settle check) | 0fedbec | 20 | -0.225 dB |
| 10 Pa at slow_cold (settle check) | 944e68a | 23 | -0.279 dB |
| -10 Pa at slow_cold (settle check) | 944e68a | 24 | -0.326 dB |

Each figure is from `signoff sim signoff/micpreamp.toml calibration --corner typical --samples 0
--at cpar=1.0 --at sound=0 --at recal=0,1` or from the settle check. The row was at -0.04 to
-0.12 dB before the mode (results table of the README). A peak to peak of the no-sound run of
b4d6b67 from 2.6 to 5.6 ms after cal_done (ngspice on the generated deck, run on to 6.1 ms) gives
96.6 mVp, -0.30 dB, so about 0.2 dB is a loss while the mode runs and the rest is the fit's reading
of the drift. The corners of
the PGA and of mm in the window (about 80 Hz and 100 Hz by the table above) account for about
0.1 dB of it. The recalibration row gives the same figure as the first calibration, so a reset
during the mode leaves the second calibration as good as the first.

## Settle check

`make settle-check SETTLE_PHASE=deg` calibrates with 10 Pa of either polarity, the tone shifted by
the given phase, at typical and slow_cold, runs on to 35 ms after cal_done and prints the mean
differential output from 30 to 35 ms after cal_done (settled_offset_mv) and the tone's half peak
to peak there (settled_peak_mv). It takes about 25 minutes, two ngspice runs at a time, and stays
out of CI.

| Commit | Phase | Corner | Code | +10 Pa | -10 Pa |
|---|---|---|---|---|---|
| 7a18219 | 0 | typical | 19, 20 | -20.5 mV | -33.6 mV |
| 7a18219 | 0 | slow_cold | 23, 24 | -1.5 mV | -86.3 mV |
| 0fedbec | 0 | typical | 19, 20 | -7.3 mV | -26.0 mV |
| 944e68a | 0 | slow_cold | 23, 24 | +2.0 mV | -116.4 mV |

The settle check at typical on 0fedbec meets the budget of 50 mV. At slow_cold the -10 Pa run
does not (-86.3 mV on 7a18219, -116.4 mV on 944e68a, whose slower sensing section leaves more of
mm's stored charge for the PGA to clear): at 10 Pa each section of the PGA's element sees about 110 mV at slow_cold, beyond
its linear range, so the element clears a large offset at its current limit instead of its
small-signal rate. The two polarities read negative together at both commits, so about 15 to
25 mV of each figure is the mode's own systematic offset, not residue of the sound. Only phase 0 was
run, no mismatch samples were run, and the row offset_after_sound still reads its own window.
