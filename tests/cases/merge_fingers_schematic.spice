* Schematic of the merge case
.subckt core avdd vss mm sub
XMsf vss mm sub sub sg13_hv_pmos w=60u l=0.75u ng=3 ; three fingers
XMsrc sub mm avdd avdd sg13_hv_pmos w=20u l=4u
.ends core
