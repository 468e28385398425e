# Model: drift of mm from its nonlinear charge

## What was seen

In a power-up on the Verilog-A model at typical with a 10 Pa, 1 kHz tone held for 1 s, the mean of mm over each period of the tone left vb_in at 0.35 mV a second, and the output mean followed it to -1.4 mV after 0.9 s (gear, 20 us step). The drift was 0.18 mV a second at a 10 us step and 0.47 mV a second with the trapezoidal method at 20 us. With no tone it was 0. mm's pseudo-resistor and the settle conductance are linear, so the mean of mm over a period must relax to vb_in and not leave it.

## Cause

The core capacitance of mm was written as the ddt of a charge that is quadratic in V(mm) (the term of `cp_slope`). With `cp_slope` set to 0 in a copy of the card the drift went away. The drift is of first order in the step, which is the error of integrating C(V) dV/dt step by step rather than the charge itself, so ngspice does not conserve the nonlinear charge of an OSDI model. Its size fits that error: 0.5 times 0.9 fF/V times the mean square of dV(mm)/dt under the tone times the step, over mm's capacitance, is about 0.6 mV a second.

## Fix

The model carries the charge on an internal node, `mm_charge`, whose voltage is the charge in volts per pF, and contributes the ddt of that node's voltage to mm. The mean of mm then stayed within 0.1 uV of vb_in over 0.9 s, and the output mean moved by 0.03 mV from 0.1 to 0.9 s. The charge is the same function of V(mm) as before, so the small-signal and THD records do not change.

## State

Fixed in the model. A later nonlinear charge in the model must be written the same way.
