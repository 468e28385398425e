* Threshold and bias ladder

.subckt ladder avdd vss vb_in vcm vth_p vth_n inj_lo inj_hi
* V_th is 76 units against 100 of injection step, 0.23 dB above 0.74, because the side wall of the
* injection capacitor and its wire make C_inj about 2.6 percent larger than its area term.

* Park the injector on vss
* The injector's idle plate couples into mm, where bootstrapping multiplies it, so the parking level
* must not follow avdd. The unit carries no DC current and only passes the injector's charge.
XS1A inj_lo vss vss rppd w=2e-6 l=10e-6 ; unit

* vb_in at 0.320 (80 units)
XS2A vb_in s2a vss ladder_unit25
XS2B s2a s2b vss ladder_unit25
XS2C s2b s2c vss ladder_unit25
XS2D s2c vss vss ladder_unit5

* vth_n at 0.348 (7 units)
XS3A vth_n s3a vss ladder_unit5
XS3B s3a s3b vss rppd w=2e-6 l=10e-6 ; unit
XS3C s3b vb_in vss rppd w=2e-6 l=10e-6 ; unit

* inj_hi at 0.400 (13 units), 100 units above inj_lo
XS4A inj_hi s4a vss ladder_unit5
XS4B s4a s4b vss ladder_unit5
XS4C s4b s4c vss rppd w=2e-6 l=10e-6 ; unit
XS4D s4c s4d vss rppd w=2e-6 l=10e-6 ; unit
XS4E s4d vth_n vss rppd w=2e-6 l=10e-6 ; unit

* vcm at 0.500 (25 units)
XS5A vcm inj_hi vss ladder_unit25

* vth_p at 0.652 (38 units)
XS6A vth_p s6a vss ladder_unit25
XS6B s6a s6b vss ladder_unit5
XS6C s6b s6c vss ladder_unit5
XS6D s6c s6d vss rppd w=2e-6 l=10e-6 ; unit
XS6E s6d s6e vss rppd w=2e-6 l=10e-6 ; unit
XS6F s6e vcm vss rppd w=2e-6 l=10e-6 ; unit

* avdd at 1.000 (87 units)
XS7A avdd s7a vss ladder_unit25
XS7B s7a s7b vss ladder_unit25
XS7C s7b s7c vss ladder_unit25
XS7D s7c s7d vss ladder_unit5
XS7E s7d s7e vss ladder_unit5
XS7F s7e s7f vss rppd w=2e-6 l=10e-6 ; unit
XS7G s7f vth_p vss rppd w=2e-6 l=10e-6 ; unit
.ends ladder

* Five units in series
.subckt ladder_unit5 top bottom bn
* Each unit is 2 um wide so that edge and head variation stay small against the body.
XR1 top n1 bn rppd w=2e-6 l=10e-6 ; 1.33 kOhm unit, 250 units draw 10 uA at 3.3 V
XR2 n1 n2 bn rppd w=2e-6 l=10e-6 ; unit
XR3 n2 n3 bn rppd w=2e-6 l=10e-6 ; unit
XR4 n3 n4 bn rppd w=2e-6 l=10e-6 ; unit
XR5 n4 bottom bn rppd w=2e-6 l=10e-6 ; unit
.ends ladder_unit5

* Twenty-five units in series
.subckt ladder_unit25 top bottom bn
X1 top n1 bn ladder_unit5
X2 n1 n2 bn ladder_unit5
X3 n2 n3 bn ladder_unit5
X4 n3 n4 bn ladder_unit5
X5 n4 bottom bn ladder_unit5
.ends ladder_unit25
