# Settle mode

The last autozero of the calibration stores the sound present at its release on the PGA input
capacitors, and the release of preset stores it on the sensing node mm. With a 10 Pa tone at
1 kHz either can leave up to about 1 V of differential output offset, which the feedback
pseudo-resistor and the sensing pseudo-resistor would only clear over seconds to minutes. The
settle mode clears both. When cal_done rises it puts a conductance across each feedback network of
the PGA and from mm to vb_in, and then fades that conductance as 1/t, without the clock. Once the
fade is deep, the elements are switched off and leave the feedback at its normal resistance.

## Topology

The mode has three parts:

- a timer (`settle_timer` in the PGA's netlist), which makes the control current and the run
  signals,
- a settle element across each feedback network, vg to out (six sections in series between two
  switches, in `pga_feedback`),
- one section from mm to vb_in and one matched section from mm_d to vb_in, in the section "Settle
  element" of the follower core.

A section is a pair of PMOS devices (XMa, XMb) between its two ends, with a common source x in
their own well, and a diode-connected PMOS (XMd) from x to their shared gate g. An NMOS sink draws
the control current out of g. The current enters x from the two ends, so XMa and XMb carry the
gate drive of XMd at that current whichever end is higher, and a section conducts like a resistor
of 2 Ut / (40 I) up to about 2 Ut across it, because XMa and XMb are 40 times XMd. Six sections in
series keep the 0.5 V swing of each output at 10 Pa inside that range. No junction of a section's
x or g sits in an avdd well, so the leakage of such a junction (about 0.4 pA at fast_hot) cannot
flow on to vg or mm.

| Signal | Source | Function |
|---|---|---|
| cal_done | logic, dvdd | Starts the mode on its rising edge |
| done_h | up-shifter, forced low without dvdd | cal_done in the avdd domain |
| settle_n | timer | Gate of every section's sink, carries the 1/t law |
| run_h, run_l | timer | Close the end switches and open the hold switches while the mode runs |

## Control law

The timer holds its node vc at the level where its diode XMc carries a start current I0 derived
from the OTA bias (a replica diode fed through two mirror stages from the 2 uA unit). When cal_done
rises, vc is released and the timing capacitor Ct (20 pF) charges toward avdd through XMc alone.
In weak inversion this makes the diode current

    I(t) = Ct n Ut / (t + t1),    t1 = Ct n Ut / I0,

which depends on the threshold only through t1. Every sink mirrors I(t), and the conductance of a
section is proportional to its sink current, so the high-pass time constant of each node grows in
proportion to time:

    tau(t) = alpha (t + t1).

The PGA's alpha is set by the ratio of its feedback capacitance to Ct and by the mirror ratios, and
does not depend on Ut. At typical, t1 is about 25 ms and a chain of six sections conducts 284 pS
1.2 ms after cal_done, 117 pS at 31 ms and 27 pS at 201 ms, so with the 0.6 pF of feedback
capacitance at code 20 alpha is about 0.08 and the corner sits near 75 Hz while the calibration
bench measures its 1 kHz tone, 0.6 to 1.6 ms after cal_done. A stored offset then falls as ((t1) / (t + t1))^(1 / alpha), below 1/100 of its
start 30 ms after cal_done.

The mode ends when the timer current falls below a copy of the bias current divided by 100, a few
hundred milliseconds after cal_done. run_h then opens the switches at the ends of each element, and
the hold switches bias the sections from vcm (PGA) or vb_in (sensing nodes) with their gates
reverse biased. By then the time constant is above 20 ms, so the 1 kHz ripple that the release
freezes stays below 10 mV at 10 Pa.

## Recalibration

While cal_done is low the mode does not run, and the end switches are open. rst_n clears cal_done
at once, so a recalibration during the mode finds the feedback at its normal resistance, and the
next rising cal_done starts the mode again from vc's hold level.
