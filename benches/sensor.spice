* MEMS microphone bench model

* Polarisation ramp in seconds, where 0 keeps the polarisation settled from t = 0
.param pol_ramp=0

* V_M sits between bp and vmem at the level above, so .noise and .ac can name it as the input.
.subckt sensor bp vmem mm sub guard
.param cunit={2p*cpar}

* Capacitive structure
Cm vmem mm 1p
C0 guard mm {cunit}
Cp2 mm sub {cunit}
Cp1 guard sub {cunit}

* Polarisation, settled before reset releases
.if (pol_ramp == 0)
Vpol pol 0 10
.else
* Ramp the pump from 0 V once avdd starts
Vpol pol 0 pwl(0 0 10u 0 {10u + pol_ramp} 10)
.endif
Rpol pol bp 1G
Cres bp 0 100p

* Pad and board
Cpad mm 0 0.1p
Csub sub 0 1p

.ends sensor
