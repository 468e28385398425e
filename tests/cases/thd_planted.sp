Differential sine with a planted harmonic
* The harmonic starts late, so only the last periods carry it. A common-mode
* second harmonic on both sides must cancel in the difference.

.param fund=0.5 ratio=0.01 order=3 harmonic_start=3m common=0.2

vcm cm 0 dc 1.65

* positive side
v1p p1 cm sin(0 {fund} 1k)
v2p p2 p1 sin(0 {fund*ratio} {order*1k} {harmonic_start})
v3p outp p2 sin(0 {common} 2k)

* negative side
v1n n1 cm sin(0 {-fund} 1k)
v2n n2 n1 sin(0 {-fund*ratio} {order*1k} {harmonic_start})
v3n outn n2 sin(0 {common} 2k)

.control
set num_threads=1
tran 1u 6m 0 1u
write thd_planted.raw v(outp) v(outn)
.endc
.end
