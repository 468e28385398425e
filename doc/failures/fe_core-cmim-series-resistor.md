# Operating point lost on the sensing node

## What was seen

The first fe_core deck (a bench with the sensor, fe_core, bias and an 8 pF load) reported mm at
2.6 V instead of vb_in (1.06 V). The follower's source sat near avdd and its current source was in
triode. The log showed that gmin and source stepping had failed and that ngspice had fallen back
to a transient operating point.

## Cause

cap_cmim puts a 55 mOhm resistor in series with the capacitor on its PLUS terminal. With PLUS on
mm, the node's only DC path is the TOhm pseudo-resistor, and the 18 S of the series resistor next
to it leaves the matrix too ill-conditioned for double precision. The transient fallback then
integrates the power-up and leaves mm wherever capacitive coupling put it.

## Fix

Every cap_cmim has its MINUS plate on the high-impedance node (mm, mm_d, the PGA virtual grounds
and the comparator's floating inputs). The same deck then solved directly, with mm at 1.044 V.
