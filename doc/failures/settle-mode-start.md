# Settle mode: first calibration runs

## What was seen

The first calibration runs with the settle mode (typical, 0 and ±10 Pa, `signoff sim
signoff/micpreamp.toml calibration --corner typical --samples 0 --at cpar=1.0 --at sound=0,10,-10`)
ended at codes 28 to 30 with gain errors of -1.8 to -2.2 dB, and vcm sat at 1.97 V instead of
1.65 V from the moment dvdd arrived.

After that was mended, the mode never started in the calibration bench, although a deck of the
timer and one element alone had shown the 1/t law (284 pS 1.2 ms after cal_done, 117 pS at 31 ms
at typical).

With the mode running, the element in a deck of the timer and two elements still conducted
nothing for about 10 ms after cal_done at slow_cold, and then rose to 110 pS at 31 ms.

## Cause

The chain nodes of the element were first named c0 to c6 inside `pga_feedback`, whose code bits
are the ports c0 to c4. The code lines were shorted into the chain, and through the hold switches
to vcm.

Ct sits between avdd and vc, so vc follows avdd up at power-up, which is the end of the fade and
not its start. The replica that holds vc carried about 90 pA, and pulling 20 pF down by 0.45 V with
it takes about 100 ms. In the deck of the timer alone, avdd had no ramp, so the operating point
put vc at its start level at once.

Each section's gate node starts near its common source at power-up, and its sink (a few pA) needs
milliseconds to pull it down by the gate drive of XMd.

## Fix

The chain nodes are named chain0 to chain6. The replica carries 35 nA, so vc reaches its level
within about 0.3 ms of the end of the avdd ramp. The sinks are biased a hundred times harder while
preset is high, and in the 160 us of the search each XMd relaxes to the timer current.

## Attempt that was not kept

A first section fed its bias current into the common source from a PMOS source in an avdd well.
The drain junction of such a device leaks about 0.37 pA at fast_hot with 1.8 V across it (a 2 by
20 um device, ngspice operating point), and that current does not follow the timer. It flows on
to the ends of the element, and on the sensing node it would have left about 5 mV against 13 GOhm
at the end of the fade. The kept section draws its bias from its own ends through a sink, and no
junction on its nodes sits in an avdd well.

## State

Mended. The gain rows and the offset after 30 ms are given in the failure note on the settle mode.
