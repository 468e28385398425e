* MEMS microphone bench model

* V_M sits between bp and vmem at the level above, so .noise and .ac can name it as the input.
.subckt sensor bp vmem mm sub guard
.param cunit={2p*cpar}

* Capacitive structure
Cm vmem mm 1p
C0 guard mm {cunit}
Cp2 mm sub {cunit}
Cp1 guard sub {cunit}

* Polarisation, settled before reset releases
Vpol pol 0 10
Rpol pol bp 1G
Cres bp 0 100p

* Pad and board
Cpad mm 0 0.1p
Csub sub 0 1p

.ends sensor
