* Bias current mirrors

.subckt bias avdd vss iref ib_fe ib_ota ib_cmp

* Reference diode
XMref iref iref vss vss sg13_hv_nmos w=4u l=8u ; 1 uA, long L for matching

* Front-end sink, 2 uA
XMfe1 ib_fe iref vss vss sg13_hv_nmos w=4u l=8u
XMfe2 ib_fe iref vss vss sg13_hv_nmos w=4u l=8u

* OTA sink, 2 uA
XMota1 ib_ota iref vss vss sg13_hv_nmos w=4u l=8u
XMota2 ib_ota iref vss vss sg13_hv_nmos w=4u l=8u

* Comparator sink, 1 uA
XMcmp ib_cmp iref vss vss sg13_hv_nmos w=4u l=8u

.ends bias
