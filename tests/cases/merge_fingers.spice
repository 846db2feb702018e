* Three fingers of one PMOS, one drawn flipped, and two that differ
.subckt fingers out in tail avdd
X1 out in tail avdd sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X2 tail in out avdd sg13_hv_pmos ad=0.5p pd=3u as=1.2p ps=7u w=10u l=0.5u pre_layout=0
X3 out in tail avdd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X4 out in tail avdd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X5 out in tail avdd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=5u l=0.5u pre_layout=0
C1 out avdd 2.5e-15
.ends fingers
