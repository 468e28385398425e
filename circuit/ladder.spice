* Threshold and bias ladder

.subckt ladder avdd vss vb_in vcm vth_p vth_n inj_lo inj_hi

* inj_lo at 0.100 (25 units)
XS1 inj_lo vss vss ladder_unit25

* inj_hi at 0.300 (50 units)
XS2A inj_hi s2 vss ladder_unit25
XS2B s2 inj_lo vss ladder_unit25

* vb_in at 0.320 (5 units)
XS3 vb_in inj_hi vss ladder_unit5

* vth_n at 0.426 (26.5 units)
XS4A vth_n s4a vss ladder_unit25
XS4B s4a s4b vss rppd w=2e-6 l=10e-6 ; unit, same as in ladder_unit5
XS4C s4b vb_in vss rppd w=2e-6 l=10e-6 ; half unit, parallel pair
XS4D s4b vb_in vss rppd w=2e-6 l=10e-6 ; half unit, parallel pair

* vcm at 0.500 (18.5 units)
XS5A vcm s5a vss ladder_unit5
XS5B s5a s5b vss ladder_unit5
XS5C s5b s5c vss ladder_unit5
XS5D s5c s5d vss rppd w=2e-6 l=10e-6 ; unit
XS5E s5d s5e vss rppd w=2e-6 l=10e-6 ; unit
XS5F s5e s5f vss rppd w=2e-6 l=10e-6 ; unit
XS5G s5f vth_n vss rppd w=2e-6 l=10e-6 ; half unit, parallel pair
XS5H s5f vth_n vss rppd w=2e-6 l=10e-6 ; half unit, parallel pair

* vth_p at 0.574 (18.5 units)
XS6A s6a vcm vss rppd w=2e-6 l=10e-6 ; half unit, parallel pair
XS6B s6a vcm vss rppd w=2e-6 l=10e-6 ; half unit, parallel pair
XS6C s6b s6a vss rppd w=2e-6 l=10e-6 ; unit
XS6D s6c s6b vss rppd w=2e-6 l=10e-6 ; unit
XS6E s6d s6c vss rppd w=2e-6 l=10e-6 ; unit
XS6F s6e s6d vss ladder_unit5
XS6G s6f s6e vss ladder_unit5
XS6H vth_p s6f vss ladder_unit5

* avdd at 1.000 (106.5 units)
XS7A s7a vth_p vss rppd w=2e-6 l=10e-6 ; half unit, parallel pair
XS7B s7a vth_p vss rppd w=2e-6 l=10e-6 ; half unit, parallel pair
XS7C s7b s7a vss rppd w=2e-6 l=10e-6 ; unit
XS7D s7c s7b vss ladder_unit5
XS7E s7d s7c vss ladder_unit25
XS7F s7e s7d vss ladder_unit25
XS7G s7f s7e vss ladder_unit25
XS7H avdd s7f vss ladder_unit25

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
