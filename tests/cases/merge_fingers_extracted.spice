* Two followers drawn as fingers, one of them turned, a shorted dummy and a capacitor
.subckt core avdd vss mm sub
X0 sub mm vss sub sg13_hv_pmos ad=3.8p pd=20.38u as=4.2p ps=22.4u w=20u l=0.75u pre_layout=0
X1 vss mm sub sub sg13_hv_pmos ad=5.0p pd=25u as=3.8p ps=20.38u w=20u l=0.75u pre_layout=0
X2 sub mm vss sub sg13_hv_pmos ad=3.8p pd=20.38u as=4.2p ps=22.4u w=20u l=0.75u pre_layout=0
X3 sub sub sub sub sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=20u l=0.75u pre_layout=0
X4 avdd mm sub avdd sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=20u l=4u pre_layout=0
Cw0 mm sub 1.5e-15
.ends core
