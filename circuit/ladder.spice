* Threshold and bias ladder

.subckt ladder avdd vss vb_in vcm vth_p vth_n inj_lo inj_hi
* V_th is 76 units against 100 of injection step, 0.23 dB above 0.74, because the side wall of the
* injection capacitor and its wire make C_inj about 2.6 percent larger than its area term.

* inj_lo at 0.050 (12.5 units)
XS1A inj_lo s1a vss ladder_unit5
XS1B s1a s1b vss ladder_unit5
XS1C s1b s1c vss rppd w=2e-6 l=10e-6 ; unit
XS1D s1c s1d vss rppd w=2e-6 l=10e-6 ; unit
XS1E s1d vss vss rppd w=2e-6 l=10e-6 ; half unit, parallel pair
XS1F s1d vss vss rppd w=2e-6 l=10e-6 ; half unit, parallel pair

* vb_in at 0.320 (67.5 units)
XS2A vb_in s2a vss ladder_unit25
XS2B s2a s2b vss ladder_unit25
XS2C s2b s2c vss ladder_unit5
XS2D s2c s2d vss ladder_unit5
XS2E s2d s2e vss ladder_unit5
XS2F s2e s2f vss rppd w=2e-6 l=10e-6 ; unit
XS2G s2f s2g vss rppd w=2e-6 l=10e-6 ; unit
XS2H s2g inj_lo vss rppd w=2e-6 l=10e-6 ; half unit, parallel pair
XS2I s2g inj_lo vss rppd w=2e-6 l=10e-6 ; half unit, parallel pair

* vth_n at 0.348 (7 units)
XS3A vth_n s3a vss ladder_unit5
XS3B s3a s3b vss rppd w=2e-6 l=10e-6 ; unit
XS3C s3b vb_in vss rppd w=2e-6 l=10e-6 ; unit

* inj_hi at 0.450 (25.5 units)
XS4A inj_hi s4a vss ladder_unit5
XS4B s4a s4b vss ladder_unit5
XS4C s4b s4c vss ladder_unit5
XS4D s4c s4d vss ladder_unit5
XS4E s4d s4e vss ladder_unit5
XS4F s4e vth_n vss rppd w=2e-6 l=10e-6 ; half unit, parallel pair
XS4G s4e vth_n vss rppd w=2e-6 l=10e-6 ; half unit, parallel pair

* vcm at 0.500 (12.5 units)
XS5A vcm s5a vss ladder_unit5
XS5B s5a s5b vss ladder_unit5
XS5C s5b s5c vss rppd w=2e-6 l=10e-6 ; unit
XS5D s5c s5d vss rppd w=2e-6 l=10e-6 ; unit
XS5E s5d inj_hi vss rppd w=2e-6 l=10e-6 ; half unit, parallel pair
XS5F s5d inj_hi vss rppd w=2e-6 l=10e-6 ; half unit, parallel pair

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
